# Made by benches/freeze_fits.py from the fits of an ff loop bench run (signoff sim signoff/akeclk.toml loop --corner ff) on a copy of the tree at commit bbe29eb.
# offset_s is signed: the freeze wrote t0 reduced into one period (1.8470854276354783e-10 s), and one period of the fit's 5.15625 GHz clock (1/5.15625e9 s) was subtracted, the whole period that the model bench's TDC fit reads at ff from a word with the clock's first edge (-10.0 ps on commit 37bd2da).
# Re-frozen by benches/freeze_fits.py --fits tests/cases/logic_fits_ff.toml, which keeps its fits and the lines above, which call the TDC fit's t0 offset_s.
# offset_s is not the TDC fit's t0, which is kept as t0_fit_s. It puts the bench's sampler, 10 ps after REF, at -3 taps from tap 0, where the logic's offset finder placed the sampler on transistors at ff.
corner = "ff"
vdd = 0.735

[dco]
t0_s = 8.571913218668826e-11
tau_s = [1.2386390381781576e-12, 2.475946341745668e-12, 5.046900647701029e-12, 1.0064091046635115e-11, 2.0168802651894168e-11, 4.023647914064057e-11, 7.999231062880766e-11]
tau_fine_s = 1.3359187390152715e-13
hidden_s = 1.2298125128286209e-11
beta_per_s = -201896570.90880248
worst_fit_error = 0.0029601134530943263
# measured (coarse, fine, period in s)
table = [
    [0, 0, 8.573672574148445e-11],
    [0, 64, 9.298484465869746e-11],
    [1, 0, 8.677997182510883e-11],
    [2, 0, 8.784522154769365e-11],
    [4, 0, 9.008072320009214e-11],
    [7, 0, 9.335887049745516e-11],
    [8, 0, 9.449966309902694e-11],
    [16, 0, 1.034628230398383e-10],
    [31, 0, 1.2034252142625224e-10],
    [32, 0, 1.215689194205658e-10],
    [63, 64, 1.6547571370098132e-10],
    [64, 0, 1.582403500738608e-10],
    [91, 19, 1.918234789192247e-10],
    [91, 51, 1.9618037360909265e-10],
    [127, 0, 2.3067735756610296e-10],
    [127, 64, 2.397569995809145e-10],
]

[tdc]
step_s = 4.1870577690156795e-12
offset_s = -2.2561173307047036e-11
t0_fit_s = -9.230851175846097e-12
