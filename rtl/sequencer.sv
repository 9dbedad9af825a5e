// Start-up and standby sequencer.
// After reset the DCO free-runs at the preset codes with the divider held (IDLE). Start closes the loop at
// once: the divider is released on a REF rising edge and the first word it produces sets the phase base.
// Measure releases the divider with the loop open and the codes still following the presets, so that the
// calibration can read the DCO's frequency from the phase words.
// Standby stops the DCO and TDC and holds the divider, the codes and the integral; wake starts the DCO,
// releases the divider WAKE_REFS references later on a REF edge and closes the loop on the held integral.
//
// Any closing of the loop, including the one after a cold start's last frequency reading, must restart
// the divider on a REF edge with the modulator and P cleared. Both follow div_rst_n here: they are held
// clear while it is low and run from the first REF falling edge after its release, so the lag between y
// and the decoded phase stays exact from the first cycle.
module sequencer #(
    parameter int WAKE_REFS = 1
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       standby,
    input  logic       measure,
    output logic [2:0] state,
    output logic       dco_en,
    output logic       tdc_en,
    output logic       div_rst_n,
    output logic       idle,
    output logic       load_presets,
    output logic       closed,
    output logic       average
);

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] RUN     = 3'd1;
    localparam logic [2:0] STANDBY = 3'd2;
    localparam logic [2:0] WAKE    = 3'd3;
    localparam logic [2:0] MEASURE = 3'd4;

    logic [3:0] wait_count;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            dco_en     <= 1'b1;
            tdc_en     <= 1'b1;
            div_rst_n  <= 1'b0;
            wait_count <= '0;
        end else if (standby) begin
            state     <= STANDBY;
            dco_en    <= 1'b0;
            tdc_en    <= 1'b0;
            div_rst_n <= 1'b0;
        end else begin
            case (state)
                IDLE: if (start) begin
                    state     <= RUN;
                    div_rst_n <= 1'b1;
                end else if (measure) begin
                    state     <= MEASURE;
                    div_rst_n <= 1'b1;
                end
                MEASURE: if (!measure) begin
                    state     <= IDLE;
                    div_rst_n <= 1'b0;
                end
                RUN: if (!start) begin
                    state     <= IDLE;
                    div_rst_n <= 1'b0;
                end
                STANDBY: begin
                    state      <= WAKE;
                    dco_en     <= 1'b1;
                    tdc_en     <= 1'b1;
                    wait_count <= '0;
                end
                WAKE: begin
                    if (wait_count == 4'(WAKE_REFS - 1)) begin
                        state     <= start ? RUN : IDLE;
                        div_rst_n <= start;
                    end else begin
                        wait_count <= wait_count + 4'd1;
                    end
                end
                default: begin
                    state     <= IDLE;
                    div_rst_n <= 1'b0;
                end
            endcase
        end
    end

    assign idle         = (state == IDLE);
    assign load_presets = (state == IDLE) || (state == MEASURE);
    assign closed       = (state == RUN);
    assign average      = ((state == RUN) || (state == MEASURE)) && div_rst_n;

endmodule
