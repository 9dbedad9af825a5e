# Made by benches/freeze_fits.py from the fits of the tt loop bench run (signoff sim signoff/akeclk.toml loop --corner tt), build/signoff/akeclk.sim.loop/spec/loop/tt/fits.
# offset_s is signed: the freeze wrote t0 reduced into one period (1.825601313199428e-10 s), and one period of the fit's 5.15625 GHz clock (1/5.15625e9 s) was subtracted, the whole period that the model bench's TDC fit reads at tt from a word with the clock's first edge (-11.8 ps on commit 37bd2da).
# Re-frozen by benches/freeze_fits.py --fits tests/cases/logic_fits_tt.toml, which keeps its fits and the lines above, which call the TDC fit's t0 offset_s.
# offset_s is not the TDC fit's t0, which is kept as t0_fit_s. It puts the bench's sampler, 10 ps after REF, at -3 taps from tap 0, where the logic's offset finder placed the sampler on transistors at tt.
corner = "tt"
vdd = 0.7

[dco]
t0_s = 1.076685550432079e-10
tau_s = [2.2796338423986353e-12, 4.573957378331161e-12, 9.336755586703535e-12, 1.8553615377337235e-11, 3.723323314301164e-11, 7.44267825492358e-11, 1.4820281743766398e-10]
tau_fine_s = 1.4595014711225271e-13
hidden_s = 1.3819067709563866e-11
beta_per_s = -71053645.54084432
worst_fit_error = 0.001174935176958769
# measured (coarse, fine, period in s)
table = [
    [0, 0, 1.0767888205473128e-10],
    [0, 64, 1.1580605792745303e-10],
    [1, 0, 1.0968947844806097e-10],
    [2, 0, 1.116677089309451e-10],
    [4, 0, 1.1587792168323466e-10],
    [7, 0, 1.220149820598969e-10],
    [8, 0, 1.2417704800332287e-10],
    [16, 0, 1.4121497598171422e-10],
    [31, 0, 1.7346929522762608e-10],
    [32, 0, 1.757739908858124e-10],
    [38, 21, 1.9184389261264272e-10],
    [38, 53, 1.9648353353514692e-10],
    [63, 64, 2.531966024082136e-10],
    [64, 0, 2.4600524239740067e-10],
    [127, 0, 3.8509644867575813e-10],
    [127, 64, 3.948255369171101e-10],
]

[tdc]
step_s = 5.877549757482731e-12
offset_s = -2.763264927244819e-11
t0_fit_s = -1.1379262619451124e-11
