// Behavioural TDC for the closed-loop benches, included inside a bench that has REF (ref_clk), a model_dco
// instance named oscillator, tdc_en, tdc_q and the parameters TDC_OFFSET_FS and TDC_STEP_FS.
// q[i] is the DCO level at t_REF - t0 - i tau, valid 0.7 ns after REF. The word is read from the DCO's edge
// record 100 ps after REF, so t0 may be as low as -100 ps (tap 0 after REF). The sampler model can't look
// back, so its skew must not be negative; a sampler that decides before tap 0 is set up with a negative t0
// instead.
always @(posedge ref_clk) begin
    real t;
    logic [71:0] word;
    t = $realtime;
    #100_000;
    for (int i = 0; i < 72; i++) word[i] = oscillator.level_at(t - TDC_OFFSET_FS - i * TDC_STEP_FS);
    #600_000;
    tdc_q = tdc_en ? word : '0;
end
