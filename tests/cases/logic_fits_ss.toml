# Made by benches/freeze_fits.py from the fits of an ss loop bench run (signoff sim signoff/akeclk.toml loop --corner ss --out build/fits_ss) on commit 2e5b964, stopped once its DCO and TDC fits were written.
# offset_s is not the TDC fit's t0, which is kept as t0_fit_s. It puts the bench's sampler, 10 ps after REF, at -2 taps from tap 0, where the logic's offset finder placed the sampler on transistors at ss.
corner = "ss"
vdd = 0.665

[dco]
t0_s = 1.4219346746908422e-10
tau_s = [4.134088694806788e-12, 8.052769206964418e-12, 1.6613848103425157e-11, 3.315511282525718e-11, 6.660351588788329e-11, 1.3296359400622437e-10, 2.654583231486505e-10]
tau_fine_s = 1.789167901985934e-13
hidden_s = 2.0411650985539245e-11
beta_per_s = -33587535.20813303
worst_fit_error = 0.00038826894585253235
# measured (coarse, fine, period in s)
table = [
    [0, 0, 1.4220664559367824e-10],
    [0, 64, 1.5207326712785716e-10],
    [1, 0, 1.45750170980492e-10],
    [2, 0, 1.491623386608044e-10],
    [4, 0, 1.5663545123584742e-10],
    [7, 0, 1.6743454901188474e-10],
    [8, 0, 1.7134323038805187e-10],
    [13, 7, 1.913430519866516e-10],
    [13, 39, 1.9668130162231825e-10],
    [16, 0, 2.0192033354557097e-10],
    [31, 0, 2.601106483459149e-10],
    [32, 0, 2.643047394642605e-10],
    [63, 64, 3.9866765569577504e-10],
    [64, 0, 3.9144463115212507e-10],
    [127, 0, 6.428720013725454e-10],
    [127, 64, 6.543388635706711e-10],
]

[tdc]
step_s = 8.581483923309153e-12
offset_s = -2.7162967846618304e-11
t0_fit_s = -1.2799195761567668e-11
