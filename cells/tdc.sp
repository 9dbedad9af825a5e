* akeclk time-to-digital converter

* sense-amplifier flop, q = 1 when inp > inn at clk rising
.subckt tdc_flop vdd vss clk inp inn q
* tail and input pair
Ntail t clk vss vss nmos_slvt l=20n nfin=4
Nin1 x inp t vss nmos_slvt l=20n nfin=3
Nin2 y inn t vss nmos_slvt l=20n nfin=3
* regenerative pair
Nlx sp sn x vss nmos_slvt l=20n nfin=2
Nly sn sp y vss nmos_slvt l=20n nfin=2
Nlpx sp sn vdd vdd pmos_slvt l=20n nfin=2
Nlpy sn sp vdd vdd pmos_slvt l=20n nfin=2
* Keepers give the low side its path to ground when the tap pair swings after sampling, which
* otherwise leaves it floating near 0.3 V. Weak rvt devices, so they add little offset.
Nkx x sn t vss nmos_rvt l=40n nfin=1
Nky y sp t vss nmos_rvt l=40n nfin=1
* reset while clk is low
Nrx sp clk vdd vdd pmos_slvt l=20n nfin=1
Nry sn clk vdd vdd pmos_slvt l=20n nfin=1
* SR latch, holds q while the sense amplifier resets
Nq1a q sp qa vss nmos_lvt l=20n nfin=1
Nq1b qa qb vss vss nmos_lvt l=20n nfin=1
Nq1c q sp vdd vdd pmos_lvt l=20n nfin=1
Nq1d q qb vdd vdd pmos_lvt l=20n nfin=1
Nq2a qb sn qba vss nmos_lvt l=20n nfin=1
Nq2b qba q vss vss nmos_lvt l=20n nfin=1
Nq2c qb sn vdd vdd pmos_lvt l=20n nfin=1
Nq2d qb q vdd vdd pmos_lvt l=20n nfin=1
Cw1 t vss {wire_c*cscale}
Cw2 x vss {wire_c*cscale}
Cw3 y vss {wire_c*cscale}
Cw4 sp vss {wire_c*cscale}
Cw5 sn vss {wire_c*cscale}
Cw6 qa vss {wire_c*cscale}
Cw7 qb vss {wire_c*cscale}
Cw8 qba vss {wire_c*cscale}
Cw9 q vss {wire_c*cscale}
.ends tdc_flop

.subckt tdc vdd vss en dco ref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71

* input gate, parks both lines when run is low
Nin1 s0 dco s0n vss nmos_slvt l=20n nfin=2
Nin2 s0n run vss vss nmos_slvt l=20n nfin=2
Nin3 s0 dco vdd vdd pmos_slvt l=20n nfin=2
Nin4 s0 run vdd vdd pmos_slvt l=20n nfin=2

* true and complement line inputs
* The pass gate stands in for an inverter delay, so the two lines start within about 2 ps.
Nia ain s0 vss vss nmos_slvt l=20n nfin=2
Nib ain s0 vdd vdd pmos_slvt l=20n nfin=2
Npa bin vdd s0 vss nmos_slvt l=20n nfin=1
Npb bin vss s0 vdd pmos_slvt l=20n nfin=1

* line a, 28n channels for the step, last stage only as the load of tap 71
Nan0 a0 ain vss vss nmos_slvt l=28n nfin=1
Nap0 a0 ain vdd vdd pmos_slvt l=28n nfin=1
Nan1 a1 a0 vss vss nmos_slvt l=28n nfin=1
Nap1 a1 a0 vdd vdd pmos_slvt l=28n nfin=1
Nan2 a2 a1 vss vss nmos_slvt l=28n nfin=1
Nap2 a2 a1 vdd vdd pmos_slvt l=28n nfin=1
Nan3 a3 a2 vss vss nmos_slvt l=28n nfin=1
Nap3 a3 a2 vdd vdd pmos_slvt l=28n nfin=1
Nan4 a4 a3 vss vss nmos_slvt l=28n nfin=1
Nap4 a4 a3 vdd vdd pmos_slvt l=28n nfin=1
Nan5 a5 a4 vss vss nmos_slvt l=28n nfin=1
Nap5 a5 a4 vdd vdd pmos_slvt l=28n nfin=1
Nan6 a6 a5 vss vss nmos_slvt l=28n nfin=1
Nap6 a6 a5 vdd vdd pmos_slvt l=28n nfin=1
Nan7 a7 a6 vss vss nmos_slvt l=28n nfin=1
Nap7 a7 a6 vdd vdd pmos_slvt l=28n nfin=1
Nan8 a8 a7 vss vss nmos_slvt l=28n nfin=1
Nap8 a8 a7 vdd vdd pmos_slvt l=28n nfin=1
Nan9 a9 a8 vss vss nmos_slvt l=28n nfin=1
Nap9 a9 a8 vdd vdd pmos_slvt l=28n nfin=1
Nan10 a10 a9 vss vss nmos_slvt l=28n nfin=1
Nap10 a10 a9 vdd vdd pmos_slvt l=28n nfin=1
Nan11 a11 a10 vss vss nmos_slvt l=28n nfin=1
Nap11 a11 a10 vdd vdd pmos_slvt l=28n nfin=1
Nan12 a12 a11 vss vss nmos_slvt l=28n nfin=1
Nap12 a12 a11 vdd vdd pmos_slvt l=28n nfin=1
Nan13 a13 a12 vss vss nmos_slvt l=28n nfin=1
Nap13 a13 a12 vdd vdd pmos_slvt l=28n nfin=1
Nan14 a14 a13 vss vss nmos_slvt l=28n nfin=1
Nap14 a14 a13 vdd vdd pmos_slvt l=28n nfin=1
Nan15 a15 a14 vss vss nmos_slvt l=28n nfin=1
Nap15 a15 a14 vdd vdd pmos_slvt l=28n nfin=1
Nan16 a16 a15 vss vss nmos_slvt l=28n nfin=1
Nap16 a16 a15 vdd vdd pmos_slvt l=28n nfin=1
Nan17 a17 a16 vss vss nmos_slvt l=28n nfin=1
Nap17 a17 a16 vdd vdd pmos_slvt l=28n nfin=1
Nan18 a18 a17 vss vss nmos_slvt l=28n nfin=1
Nap18 a18 a17 vdd vdd pmos_slvt l=28n nfin=1
Nan19 a19 a18 vss vss nmos_slvt l=28n nfin=1
Nap19 a19 a18 vdd vdd pmos_slvt l=28n nfin=1
Nan20 a20 a19 vss vss nmos_slvt l=28n nfin=1
Nap20 a20 a19 vdd vdd pmos_slvt l=28n nfin=1
Nan21 a21 a20 vss vss nmos_slvt l=28n nfin=1
Nap21 a21 a20 vdd vdd pmos_slvt l=28n nfin=1
Nan22 a22 a21 vss vss nmos_slvt l=28n nfin=1
Nap22 a22 a21 vdd vdd pmos_slvt l=28n nfin=1
Nan23 a23 a22 vss vss nmos_slvt l=28n nfin=1
Nap23 a23 a22 vdd vdd pmos_slvt l=28n nfin=1
Nan24 a24 a23 vss vss nmos_slvt l=28n nfin=1
Nap24 a24 a23 vdd vdd pmos_slvt l=28n nfin=1
Nan25 a25 a24 vss vss nmos_slvt l=28n nfin=1
Nap25 a25 a24 vdd vdd pmos_slvt l=28n nfin=1
Nan26 a26 a25 vss vss nmos_slvt l=28n nfin=1
Nap26 a26 a25 vdd vdd pmos_slvt l=28n nfin=1
Nan27 a27 a26 vss vss nmos_slvt l=28n nfin=1
Nap27 a27 a26 vdd vdd pmos_slvt l=28n nfin=1
Nan28 a28 a27 vss vss nmos_slvt l=28n nfin=1
Nap28 a28 a27 vdd vdd pmos_slvt l=28n nfin=1
Nan29 a29 a28 vss vss nmos_slvt l=28n nfin=1
Nap29 a29 a28 vdd vdd pmos_slvt l=28n nfin=1
Nan30 a30 a29 vss vss nmos_slvt l=28n nfin=1
Nap30 a30 a29 vdd vdd pmos_slvt l=28n nfin=1
Nan31 a31 a30 vss vss nmos_slvt l=28n nfin=1
Nap31 a31 a30 vdd vdd pmos_slvt l=28n nfin=1
Nan32 a32 a31 vss vss nmos_slvt l=28n nfin=1
Nap32 a32 a31 vdd vdd pmos_slvt l=28n nfin=1
Nan33 a33 a32 vss vss nmos_slvt l=28n nfin=1
Nap33 a33 a32 vdd vdd pmos_slvt l=28n nfin=1
Nan34 a34 a33 vss vss nmos_slvt l=28n nfin=1
Nap34 a34 a33 vdd vdd pmos_slvt l=28n nfin=1
Nan35 a35 a34 vss vss nmos_slvt l=28n nfin=1
Nap35 a35 a34 vdd vdd pmos_slvt l=28n nfin=1
Nan36 a36 a35 vss vss nmos_slvt l=28n nfin=1
Nap36 a36 a35 vdd vdd pmos_slvt l=28n nfin=1
Nan37 a37 a36 vss vss nmos_slvt l=28n nfin=1
Nap37 a37 a36 vdd vdd pmos_slvt l=28n nfin=1
Nan38 a38 a37 vss vss nmos_slvt l=28n nfin=1
Nap38 a38 a37 vdd vdd pmos_slvt l=28n nfin=1
Nan39 a39 a38 vss vss nmos_slvt l=28n nfin=1
Nap39 a39 a38 vdd vdd pmos_slvt l=28n nfin=1
Nan40 a40 a39 vss vss nmos_slvt l=28n nfin=1
Nap40 a40 a39 vdd vdd pmos_slvt l=28n nfin=1
Nan41 a41 a40 vss vss nmos_slvt l=28n nfin=1
Nap41 a41 a40 vdd vdd pmos_slvt l=28n nfin=1
Nan42 a42 a41 vss vss nmos_slvt l=28n nfin=1
Nap42 a42 a41 vdd vdd pmos_slvt l=28n nfin=1
Nan43 a43 a42 vss vss nmos_slvt l=28n nfin=1
Nap43 a43 a42 vdd vdd pmos_slvt l=28n nfin=1
Nan44 a44 a43 vss vss nmos_slvt l=28n nfin=1
Nap44 a44 a43 vdd vdd pmos_slvt l=28n nfin=1
Nan45 a45 a44 vss vss nmos_slvt l=28n nfin=1
Nap45 a45 a44 vdd vdd pmos_slvt l=28n nfin=1
Nan46 a46 a45 vss vss nmos_slvt l=28n nfin=1
Nap46 a46 a45 vdd vdd pmos_slvt l=28n nfin=1
Nan47 a47 a46 vss vss nmos_slvt l=28n nfin=1
Nap47 a47 a46 vdd vdd pmos_slvt l=28n nfin=1
Nan48 a48 a47 vss vss nmos_slvt l=28n nfin=1
Nap48 a48 a47 vdd vdd pmos_slvt l=28n nfin=1
Nan49 a49 a48 vss vss nmos_slvt l=28n nfin=1
Nap49 a49 a48 vdd vdd pmos_slvt l=28n nfin=1
Nan50 a50 a49 vss vss nmos_slvt l=28n nfin=1
Nap50 a50 a49 vdd vdd pmos_slvt l=28n nfin=1
Nan51 a51 a50 vss vss nmos_slvt l=28n nfin=1
Nap51 a51 a50 vdd vdd pmos_slvt l=28n nfin=1
Nan52 a52 a51 vss vss nmos_slvt l=28n nfin=1
Nap52 a52 a51 vdd vdd pmos_slvt l=28n nfin=1
Nan53 a53 a52 vss vss nmos_slvt l=28n nfin=1
Nap53 a53 a52 vdd vdd pmos_slvt l=28n nfin=1
Nan54 a54 a53 vss vss nmos_slvt l=28n nfin=1
Nap54 a54 a53 vdd vdd pmos_slvt l=28n nfin=1
Nan55 a55 a54 vss vss nmos_slvt l=28n nfin=1
Nap55 a55 a54 vdd vdd pmos_slvt l=28n nfin=1
Nan56 a56 a55 vss vss nmos_slvt l=28n nfin=1
Nap56 a56 a55 vdd vdd pmos_slvt l=28n nfin=1
Nan57 a57 a56 vss vss nmos_slvt l=28n nfin=1
Nap57 a57 a56 vdd vdd pmos_slvt l=28n nfin=1
Nan58 a58 a57 vss vss nmos_slvt l=28n nfin=1
Nap58 a58 a57 vdd vdd pmos_slvt l=28n nfin=1
Nan59 a59 a58 vss vss nmos_slvt l=28n nfin=1
Nap59 a59 a58 vdd vdd pmos_slvt l=28n nfin=1
Nan60 a60 a59 vss vss nmos_slvt l=28n nfin=1
Nap60 a60 a59 vdd vdd pmos_slvt l=28n nfin=1
Nan61 a61 a60 vss vss nmos_slvt l=28n nfin=1
Nap61 a61 a60 vdd vdd pmos_slvt l=28n nfin=1
Nan62 a62 a61 vss vss nmos_slvt l=28n nfin=1
Nap62 a62 a61 vdd vdd pmos_slvt l=28n nfin=1
Nan63 a63 a62 vss vss nmos_slvt l=28n nfin=1
Nap63 a63 a62 vdd vdd pmos_slvt l=28n nfin=1
Nan64 a64 a63 vss vss nmos_slvt l=28n nfin=1
Nap64 a64 a63 vdd vdd pmos_slvt l=28n nfin=1
Nan65 a65 a64 vss vss nmos_slvt l=28n nfin=1
Nap65 a65 a64 vdd vdd pmos_slvt l=28n nfin=1
Nan66 a66 a65 vss vss nmos_slvt l=28n nfin=1
Nap66 a66 a65 vdd vdd pmos_slvt l=28n nfin=1
Nan67 a67 a66 vss vss nmos_slvt l=28n nfin=1
Nap67 a67 a66 vdd vdd pmos_slvt l=28n nfin=1
Nan68 a68 a67 vss vss nmos_slvt l=28n nfin=1
Nap68 a68 a67 vdd vdd pmos_slvt l=28n nfin=1
Nan69 a69 a68 vss vss nmos_slvt l=28n nfin=1
Nap69 a69 a68 vdd vdd pmos_slvt l=28n nfin=1
Nan70 a70 a69 vss vss nmos_slvt l=28n nfin=1
Nap70 a70 a69 vdd vdd pmos_slvt l=28n nfin=1
Nan71 a71 a70 vss vss nmos_slvt l=28n nfin=1
Nap71 a71 a70 vdd vdd pmos_slvt l=28n nfin=1
Nan72 a72 a71 vss vss nmos_slvt l=28n nfin=1
Nap72 a72 a71 vdd vdd pmos_slvt l=28n nfin=1

* line b, complement of line a, 28n channels for the step, last stage only as the load of tap 71
Nbn0 b0 bin vss vss nmos_slvt l=28n nfin=1
Nbp0 b0 bin vdd vdd pmos_slvt l=28n nfin=1
Nbn1 b1 b0 vss vss nmos_slvt l=28n nfin=1
Nbp1 b1 b0 vdd vdd pmos_slvt l=28n nfin=1
Nbn2 b2 b1 vss vss nmos_slvt l=28n nfin=1
Nbp2 b2 b1 vdd vdd pmos_slvt l=28n nfin=1
Nbn3 b3 b2 vss vss nmos_slvt l=28n nfin=1
Nbp3 b3 b2 vdd vdd pmos_slvt l=28n nfin=1
Nbn4 b4 b3 vss vss nmos_slvt l=28n nfin=1
Nbp4 b4 b3 vdd vdd pmos_slvt l=28n nfin=1
Nbn5 b5 b4 vss vss nmos_slvt l=28n nfin=1
Nbp5 b5 b4 vdd vdd pmos_slvt l=28n nfin=1
Nbn6 b6 b5 vss vss nmos_slvt l=28n nfin=1
Nbp6 b6 b5 vdd vdd pmos_slvt l=28n nfin=1
Nbn7 b7 b6 vss vss nmos_slvt l=28n nfin=1
Nbp7 b7 b6 vdd vdd pmos_slvt l=28n nfin=1
Nbn8 b8 b7 vss vss nmos_slvt l=28n nfin=1
Nbp8 b8 b7 vdd vdd pmos_slvt l=28n nfin=1
Nbn9 b9 b8 vss vss nmos_slvt l=28n nfin=1
Nbp9 b9 b8 vdd vdd pmos_slvt l=28n nfin=1
Nbn10 b10 b9 vss vss nmos_slvt l=28n nfin=1
Nbp10 b10 b9 vdd vdd pmos_slvt l=28n nfin=1
Nbn11 b11 b10 vss vss nmos_slvt l=28n nfin=1
Nbp11 b11 b10 vdd vdd pmos_slvt l=28n nfin=1
Nbn12 b12 b11 vss vss nmos_slvt l=28n nfin=1
Nbp12 b12 b11 vdd vdd pmos_slvt l=28n nfin=1
Nbn13 b13 b12 vss vss nmos_slvt l=28n nfin=1
Nbp13 b13 b12 vdd vdd pmos_slvt l=28n nfin=1
Nbn14 b14 b13 vss vss nmos_slvt l=28n nfin=1
Nbp14 b14 b13 vdd vdd pmos_slvt l=28n nfin=1
Nbn15 b15 b14 vss vss nmos_slvt l=28n nfin=1
Nbp15 b15 b14 vdd vdd pmos_slvt l=28n nfin=1
Nbn16 b16 b15 vss vss nmos_slvt l=28n nfin=1
Nbp16 b16 b15 vdd vdd pmos_slvt l=28n nfin=1
Nbn17 b17 b16 vss vss nmos_slvt l=28n nfin=1
Nbp17 b17 b16 vdd vdd pmos_slvt l=28n nfin=1
Nbn18 b18 b17 vss vss nmos_slvt l=28n nfin=1
Nbp18 b18 b17 vdd vdd pmos_slvt l=28n nfin=1
Nbn19 b19 b18 vss vss nmos_slvt l=28n nfin=1
Nbp19 b19 b18 vdd vdd pmos_slvt l=28n nfin=1
Nbn20 b20 b19 vss vss nmos_slvt l=28n nfin=1
Nbp20 b20 b19 vdd vdd pmos_slvt l=28n nfin=1
Nbn21 b21 b20 vss vss nmos_slvt l=28n nfin=1
Nbp21 b21 b20 vdd vdd pmos_slvt l=28n nfin=1
Nbn22 b22 b21 vss vss nmos_slvt l=28n nfin=1
Nbp22 b22 b21 vdd vdd pmos_slvt l=28n nfin=1
Nbn23 b23 b22 vss vss nmos_slvt l=28n nfin=1
Nbp23 b23 b22 vdd vdd pmos_slvt l=28n nfin=1
Nbn24 b24 b23 vss vss nmos_slvt l=28n nfin=1
Nbp24 b24 b23 vdd vdd pmos_slvt l=28n nfin=1
Nbn25 b25 b24 vss vss nmos_slvt l=28n nfin=1
Nbp25 b25 b24 vdd vdd pmos_slvt l=28n nfin=1
Nbn26 b26 b25 vss vss nmos_slvt l=28n nfin=1
Nbp26 b26 b25 vdd vdd pmos_slvt l=28n nfin=1
Nbn27 b27 b26 vss vss nmos_slvt l=28n nfin=1
Nbp27 b27 b26 vdd vdd pmos_slvt l=28n nfin=1
Nbn28 b28 b27 vss vss nmos_slvt l=28n nfin=1
Nbp28 b28 b27 vdd vdd pmos_slvt l=28n nfin=1
Nbn29 b29 b28 vss vss nmos_slvt l=28n nfin=1
Nbp29 b29 b28 vdd vdd pmos_slvt l=28n nfin=1
Nbn30 b30 b29 vss vss nmos_slvt l=28n nfin=1
Nbp30 b30 b29 vdd vdd pmos_slvt l=28n nfin=1
Nbn31 b31 b30 vss vss nmos_slvt l=28n nfin=1
Nbp31 b31 b30 vdd vdd pmos_slvt l=28n nfin=1
Nbn32 b32 b31 vss vss nmos_slvt l=28n nfin=1
Nbp32 b32 b31 vdd vdd pmos_slvt l=28n nfin=1
Nbn33 b33 b32 vss vss nmos_slvt l=28n nfin=1
Nbp33 b33 b32 vdd vdd pmos_slvt l=28n nfin=1
Nbn34 b34 b33 vss vss nmos_slvt l=28n nfin=1
Nbp34 b34 b33 vdd vdd pmos_slvt l=28n nfin=1
Nbn35 b35 b34 vss vss nmos_slvt l=28n nfin=1
Nbp35 b35 b34 vdd vdd pmos_slvt l=28n nfin=1
Nbn36 b36 b35 vss vss nmos_slvt l=28n nfin=1
Nbp36 b36 b35 vdd vdd pmos_slvt l=28n nfin=1
Nbn37 b37 b36 vss vss nmos_slvt l=28n nfin=1
Nbp37 b37 b36 vdd vdd pmos_slvt l=28n nfin=1
Nbn38 b38 b37 vss vss nmos_slvt l=28n nfin=1
Nbp38 b38 b37 vdd vdd pmos_slvt l=28n nfin=1
Nbn39 b39 b38 vss vss nmos_slvt l=28n nfin=1
Nbp39 b39 b38 vdd vdd pmos_slvt l=28n nfin=1
Nbn40 b40 b39 vss vss nmos_slvt l=28n nfin=1
Nbp40 b40 b39 vdd vdd pmos_slvt l=28n nfin=1
Nbn41 b41 b40 vss vss nmos_slvt l=28n nfin=1
Nbp41 b41 b40 vdd vdd pmos_slvt l=28n nfin=1
Nbn42 b42 b41 vss vss nmos_slvt l=28n nfin=1
Nbp42 b42 b41 vdd vdd pmos_slvt l=28n nfin=1
Nbn43 b43 b42 vss vss nmos_slvt l=28n nfin=1
Nbp43 b43 b42 vdd vdd pmos_slvt l=28n nfin=1
Nbn44 b44 b43 vss vss nmos_slvt l=28n nfin=1
Nbp44 b44 b43 vdd vdd pmos_slvt l=28n nfin=1
Nbn45 b45 b44 vss vss nmos_slvt l=28n nfin=1
Nbp45 b45 b44 vdd vdd pmos_slvt l=28n nfin=1
Nbn46 b46 b45 vss vss nmos_slvt l=28n nfin=1
Nbp46 b46 b45 vdd vdd pmos_slvt l=28n nfin=1
Nbn47 b47 b46 vss vss nmos_slvt l=28n nfin=1
Nbp47 b47 b46 vdd vdd pmos_slvt l=28n nfin=1
Nbn48 b48 b47 vss vss nmos_slvt l=28n nfin=1
Nbp48 b48 b47 vdd vdd pmos_slvt l=28n nfin=1
Nbn49 b49 b48 vss vss nmos_slvt l=28n nfin=1
Nbp49 b49 b48 vdd vdd pmos_slvt l=28n nfin=1
Nbn50 b50 b49 vss vss nmos_slvt l=28n nfin=1
Nbp50 b50 b49 vdd vdd pmos_slvt l=28n nfin=1
Nbn51 b51 b50 vss vss nmos_slvt l=28n nfin=1
Nbp51 b51 b50 vdd vdd pmos_slvt l=28n nfin=1
Nbn52 b52 b51 vss vss nmos_slvt l=28n nfin=1
Nbp52 b52 b51 vdd vdd pmos_slvt l=28n nfin=1
Nbn53 b53 b52 vss vss nmos_slvt l=28n nfin=1
Nbp53 b53 b52 vdd vdd pmos_slvt l=28n nfin=1
Nbn54 b54 b53 vss vss nmos_slvt l=28n nfin=1
Nbp54 b54 b53 vdd vdd pmos_slvt l=28n nfin=1
Nbn55 b55 b54 vss vss nmos_slvt l=28n nfin=1
Nbp55 b55 b54 vdd vdd pmos_slvt l=28n nfin=1
Nbn56 b56 b55 vss vss nmos_slvt l=28n nfin=1
Nbp56 b56 b55 vdd vdd pmos_slvt l=28n nfin=1
Nbn57 b57 b56 vss vss nmos_slvt l=28n nfin=1
Nbp57 b57 b56 vdd vdd pmos_slvt l=28n nfin=1
Nbn58 b58 b57 vss vss nmos_slvt l=28n nfin=1
Nbp58 b58 b57 vdd vdd pmos_slvt l=28n nfin=1
Nbn59 b59 b58 vss vss nmos_slvt l=28n nfin=1
Nbp59 b59 b58 vdd vdd pmos_slvt l=28n nfin=1
Nbn60 b60 b59 vss vss nmos_slvt l=28n nfin=1
Nbp60 b60 b59 vdd vdd pmos_slvt l=28n nfin=1
Nbn61 b61 b60 vss vss nmos_slvt l=28n nfin=1
Nbp61 b61 b60 vdd vdd pmos_slvt l=28n nfin=1
Nbn62 b62 b61 vss vss nmos_slvt l=28n nfin=1
Nbp62 b62 b61 vdd vdd pmos_slvt l=28n nfin=1
Nbn63 b63 b62 vss vss nmos_slvt l=28n nfin=1
Nbp63 b63 b62 vdd vdd pmos_slvt l=28n nfin=1
Nbn64 b64 b63 vss vss nmos_slvt l=28n nfin=1
Nbp64 b64 b63 vdd vdd pmos_slvt l=28n nfin=1
Nbn65 b65 b64 vss vss nmos_slvt l=28n nfin=1
Nbp65 b65 b64 vdd vdd pmos_slvt l=28n nfin=1
Nbn66 b66 b65 vss vss nmos_slvt l=28n nfin=1
Nbp66 b66 b65 vdd vdd pmos_slvt l=28n nfin=1
Nbn67 b67 b66 vss vss nmos_slvt l=28n nfin=1
Nbp67 b67 b66 vdd vdd pmos_slvt l=28n nfin=1
Nbn68 b68 b67 vss vss nmos_slvt l=28n nfin=1
Nbp68 b68 b67 vdd vdd pmos_slvt l=28n nfin=1
Nbn69 b69 b68 vss vss nmos_slvt l=28n nfin=1
Nbp69 b69 b68 vdd vdd pmos_slvt l=28n nfin=1
Nbn70 b70 b69 vss vss nmos_slvt l=28n nfin=1
Nbp70 b70 b69 vdd vdd pmos_slvt l=28n nfin=1
Nbn71 b71 b70 vss vss nmos_slvt l=28n nfin=1
Nbp71 b71 b70 vdd vdd pmos_slvt l=28n nfin=1
Nbn72 b72 b71 vss vss nmos_slvt l=28n nfin=1
Nbp72 b72 b71 vdd vdd pmos_slvt l=28n nfin=1

* REF gate and buffers
Nrf1 rb ref rbn vss nmos_slvt l=20n nfin=4
Nrf2 rbn en vss vss nmos_slvt l=20n nfin=4
Nrf3 rb ref vdd vdd pmos_slvt l=20n nfin=4
Nrf4 rb en vdd vdd pmos_slvt l=20n nfin=4
Nrb1n r1 rb vss vss nmos_slvt l=20n nfin=8
Nrb1p r1 rb vdd vdd pmos_slvt l=20n nfin=8
Nrb2n r2 r1 vss vss nmos_slvt l=20n nfin=24
Nrb2p r2 r1 vdd vdd pmos_slvt l=20n nfin=24

* Four spine drivers share one clock net, so their mismatch averages out instead of skewing
* groups of flops.
Nsp0n ck r2 vss vss nmos_slvt l=20n nfin=16
Nsp0p ck r2 vdd vdd pmos_slvt l=20n nfin=16
Nsp1n ck r2 vss vss nmos_slvt l=20n nfin=16
Nsp1p ck r2 vdd vdd pmos_slvt l=20n nfin=16
Nsp2n ck r2 vss vss nmos_slvt l=20n nfin=16
Nsp2p ck r2 vdd vdd pmos_slvt l=20n nfin=16
Nsp3n ck r2 vss vss nmos_slvt l=20n nfin=16
Nsp3p ck r2 vdd vdd pmos_slvt l=20n nfin=16

* line parking while REF is high
* Parking with dco high sends one more edge down the lines, so pd is slow on purpose: that edge
* reaches tap 0 well after the slowest flop has decided. pd hangs on r2 rather than ck so that
* every parking net but run rests at 0 V, and a uic start has run high within 6 ps.
* weak inverter (rvt, 40 nm, 1 fin) into 5 fF, run falls 134 ps after REF at tt, 240 ps at ss
Npdn pd r2 vss vss nmos_rvt l=40n nfin=1
Npdp pd r2 vdd vdd pmos_rvt l=40n nfin=1
Cpd pd vss {5f*cscale}
* en inverter, 1 fin
Nenn enb en vss vss nmos_slvt l=20n nfin=1
Nenp enb en vdd vdd pmos_slvt l=20n nfin=1
* run = NOR(pd, enb), pull-downs 1 fin, series pull-ups 2 fins
Nrun1 run pd vss vss nmos_slvt l=20n nfin=1
Nrun2 run enb vss vss nmos_slvt l=20n nfin=1
Nrun3 run pd runp vdd pmos_slvt l=20n nfin=2
Nrun4 runp enb vdd vdd pmos_slvt l=20n nfin=2

* Inputs are swapped on even taps, where line a is inverted, so every q reads the DCO level.
Xf0 vdd vss ck b0 a0 q0 tdc_flop
Xf1 vdd vss ck a1 b1 q1 tdc_flop
Xf2 vdd vss ck b2 a2 q2 tdc_flop
Xf3 vdd vss ck a3 b3 q3 tdc_flop
Xf4 vdd vss ck b4 a4 q4 tdc_flop
Xf5 vdd vss ck a5 b5 q5 tdc_flop
Xf6 vdd vss ck b6 a6 q6 tdc_flop
Xf7 vdd vss ck a7 b7 q7 tdc_flop
Xf8 vdd vss ck b8 a8 q8 tdc_flop
Xf9 vdd vss ck a9 b9 q9 tdc_flop
Xf10 vdd vss ck b10 a10 q10 tdc_flop
Xf11 vdd vss ck a11 b11 q11 tdc_flop
Xf12 vdd vss ck b12 a12 q12 tdc_flop
Xf13 vdd vss ck a13 b13 q13 tdc_flop
Xf14 vdd vss ck b14 a14 q14 tdc_flop
Xf15 vdd vss ck a15 b15 q15 tdc_flop
Xf16 vdd vss ck b16 a16 q16 tdc_flop
Xf17 vdd vss ck a17 b17 q17 tdc_flop
Xf18 vdd vss ck b18 a18 q18 tdc_flop
Xf19 vdd vss ck a19 b19 q19 tdc_flop
Xf20 vdd vss ck b20 a20 q20 tdc_flop
Xf21 vdd vss ck a21 b21 q21 tdc_flop
Xf22 vdd vss ck b22 a22 q22 tdc_flop
Xf23 vdd vss ck a23 b23 q23 tdc_flop
Xf24 vdd vss ck b24 a24 q24 tdc_flop
Xf25 vdd vss ck a25 b25 q25 tdc_flop
Xf26 vdd vss ck b26 a26 q26 tdc_flop
Xf27 vdd vss ck a27 b27 q27 tdc_flop
Xf28 vdd vss ck b28 a28 q28 tdc_flop
Xf29 vdd vss ck a29 b29 q29 tdc_flop
Xf30 vdd vss ck b30 a30 q30 tdc_flop
Xf31 vdd vss ck a31 b31 q31 tdc_flop
Xf32 vdd vss ck b32 a32 q32 tdc_flop
Xf33 vdd vss ck a33 b33 q33 tdc_flop
Xf34 vdd vss ck b34 a34 q34 tdc_flop
Xf35 vdd vss ck a35 b35 q35 tdc_flop
Xf36 vdd vss ck b36 a36 q36 tdc_flop
Xf37 vdd vss ck a37 b37 q37 tdc_flop
Xf38 vdd vss ck b38 a38 q38 tdc_flop
Xf39 vdd vss ck a39 b39 q39 tdc_flop
Xf40 vdd vss ck b40 a40 q40 tdc_flop
Xf41 vdd vss ck a41 b41 q41 tdc_flop
Xf42 vdd vss ck b42 a42 q42 tdc_flop
Xf43 vdd vss ck a43 b43 q43 tdc_flop
Xf44 vdd vss ck b44 a44 q44 tdc_flop
Xf45 vdd vss ck a45 b45 q45 tdc_flop
Xf46 vdd vss ck b46 a46 q46 tdc_flop
Xf47 vdd vss ck a47 b47 q47 tdc_flop
Xf48 vdd vss ck b48 a48 q48 tdc_flop
Xf49 vdd vss ck a49 b49 q49 tdc_flop
Xf50 vdd vss ck b50 a50 q50 tdc_flop
Xf51 vdd vss ck a51 b51 q51 tdc_flop
Xf52 vdd vss ck b52 a52 q52 tdc_flop
Xf53 vdd vss ck a53 b53 q53 tdc_flop
Xf54 vdd vss ck b54 a54 q54 tdc_flop
Xf55 vdd vss ck a55 b55 q55 tdc_flop
Xf56 vdd vss ck b56 a56 q56 tdc_flop
Xf57 vdd vss ck a57 b57 q57 tdc_flop
Xf58 vdd vss ck b58 a58 q58 tdc_flop
Xf59 vdd vss ck a59 b59 q59 tdc_flop
Xf60 vdd vss ck b60 a60 q60 tdc_flop
Xf61 vdd vss ck a61 b61 q61 tdc_flop
Xf62 vdd vss ck b62 a62 q62 tdc_flop
Xf63 vdd vss ck a63 b63 q63 tdc_flop
Xf64 vdd vss ck b64 a64 q64 tdc_flop
Xf65 vdd vss ck a65 b65 q65 tdc_flop
Xf66 vdd vss ck b66 a66 q66 tdc_flop
Xf67 vdd vss ck a67 b67 q67 tdc_flop
Xf68 vdd vss ck b68 a68 q68 tdc_flop
Xf69 vdd vss ck a69 b69 q69 tdc_flop
Xf70 vdd vss ck b70 a70 q70 tdc_flop
Xf71 vdd vss ck a71 b71 q71 tdc_flop

* wire load
Cw_en en vss {wire_c*cscale}
Cw_enb enb vss {wire_c*cscale}
Cw_run run vss {wire_c*cscale}
Cw_runp runp vss {wire_c*cscale}
Cw_pd pd vss {wire_c*cscale}
Cw_s0 s0 vss {wire_c*cscale}
Cw_s0n s0n vss {wire_c*cscale}
Cw_ain ain vss {wire_c*cscale}
Cw_bin bin vss {wire_c*cscale}
Cw_rb rb vss {wire_c*cscale}
Cw_rbn rbn vss {wire_c*cscale}
Cw_r1 r1 vss {wire_c*cscale}
Cw_r2 r2 vss {wire_c*cscale}
Cw_ck ck vss {wire_c*cscale}
Cw_a0 a0 vss {wire_c*cscale}
Cw_a1 a1 vss {wire_c*cscale}
Cw_a2 a2 vss {wire_c*cscale}
Cw_a3 a3 vss {wire_c*cscale}
Cw_a4 a4 vss {wire_c*cscale}
Cw_a5 a5 vss {wire_c*cscale}
Cw_a6 a6 vss {wire_c*cscale}
Cw_a7 a7 vss {wire_c*cscale}
Cw_a8 a8 vss {wire_c*cscale}
Cw_a9 a9 vss {wire_c*cscale}
Cw_a10 a10 vss {wire_c*cscale}
Cw_a11 a11 vss {wire_c*cscale}
Cw_a12 a12 vss {wire_c*cscale}
Cw_a13 a13 vss {wire_c*cscale}
Cw_a14 a14 vss {wire_c*cscale}
Cw_a15 a15 vss {wire_c*cscale}
Cw_a16 a16 vss {wire_c*cscale}
Cw_a17 a17 vss {wire_c*cscale}
Cw_a18 a18 vss {wire_c*cscale}
Cw_a19 a19 vss {wire_c*cscale}
Cw_a20 a20 vss {wire_c*cscale}
Cw_a21 a21 vss {wire_c*cscale}
Cw_a22 a22 vss {wire_c*cscale}
Cw_a23 a23 vss {wire_c*cscale}
Cw_a24 a24 vss {wire_c*cscale}
Cw_a25 a25 vss {wire_c*cscale}
Cw_a26 a26 vss {wire_c*cscale}
Cw_a27 a27 vss {wire_c*cscale}
Cw_a28 a28 vss {wire_c*cscale}
Cw_a29 a29 vss {wire_c*cscale}
Cw_a30 a30 vss {wire_c*cscale}
Cw_a31 a31 vss {wire_c*cscale}
Cw_a32 a32 vss {wire_c*cscale}
Cw_a33 a33 vss {wire_c*cscale}
Cw_a34 a34 vss {wire_c*cscale}
Cw_a35 a35 vss {wire_c*cscale}
Cw_a36 a36 vss {wire_c*cscale}
Cw_a37 a37 vss {wire_c*cscale}
Cw_a38 a38 vss {wire_c*cscale}
Cw_a39 a39 vss {wire_c*cscale}
Cw_a40 a40 vss {wire_c*cscale}
Cw_a41 a41 vss {wire_c*cscale}
Cw_a42 a42 vss {wire_c*cscale}
Cw_a43 a43 vss {wire_c*cscale}
Cw_a44 a44 vss {wire_c*cscale}
Cw_a45 a45 vss {wire_c*cscale}
Cw_a46 a46 vss {wire_c*cscale}
Cw_a47 a47 vss {wire_c*cscale}
Cw_a48 a48 vss {wire_c*cscale}
Cw_a49 a49 vss {wire_c*cscale}
Cw_a50 a50 vss {wire_c*cscale}
Cw_a51 a51 vss {wire_c*cscale}
Cw_a52 a52 vss {wire_c*cscale}
Cw_a53 a53 vss {wire_c*cscale}
Cw_a54 a54 vss {wire_c*cscale}
Cw_a55 a55 vss {wire_c*cscale}
Cw_a56 a56 vss {wire_c*cscale}
Cw_a57 a57 vss {wire_c*cscale}
Cw_a58 a58 vss {wire_c*cscale}
Cw_a59 a59 vss {wire_c*cscale}
Cw_a60 a60 vss {wire_c*cscale}
Cw_a61 a61 vss {wire_c*cscale}
Cw_a62 a62 vss {wire_c*cscale}
Cw_a63 a63 vss {wire_c*cscale}
Cw_a64 a64 vss {wire_c*cscale}
Cw_a65 a65 vss {wire_c*cscale}
Cw_a66 a66 vss {wire_c*cscale}
Cw_a67 a67 vss {wire_c*cscale}
Cw_a68 a68 vss {wire_c*cscale}
Cw_a69 a69 vss {wire_c*cscale}
Cw_a70 a70 vss {wire_c*cscale}
Cw_a71 a71 vss {wire_c*cscale}
Cw_a72 a72 vss {wire_c*cscale}
Cw_b0 b0 vss {wire_c*cscale}
Cw_b1 b1 vss {wire_c*cscale}
Cw_b2 b2 vss {wire_c*cscale}
Cw_b3 b3 vss {wire_c*cscale}
Cw_b4 b4 vss {wire_c*cscale}
Cw_b5 b5 vss {wire_c*cscale}
Cw_b6 b6 vss {wire_c*cscale}
Cw_b7 b7 vss {wire_c*cscale}
Cw_b8 b8 vss {wire_c*cscale}
Cw_b9 b9 vss {wire_c*cscale}
Cw_b10 b10 vss {wire_c*cscale}
Cw_b11 b11 vss {wire_c*cscale}
Cw_b12 b12 vss {wire_c*cscale}
Cw_b13 b13 vss {wire_c*cscale}
Cw_b14 b14 vss {wire_c*cscale}
Cw_b15 b15 vss {wire_c*cscale}
Cw_b16 b16 vss {wire_c*cscale}
Cw_b17 b17 vss {wire_c*cscale}
Cw_b18 b18 vss {wire_c*cscale}
Cw_b19 b19 vss {wire_c*cscale}
Cw_b20 b20 vss {wire_c*cscale}
Cw_b21 b21 vss {wire_c*cscale}
Cw_b22 b22 vss {wire_c*cscale}
Cw_b23 b23 vss {wire_c*cscale}
Cw_b24 b24 vss {wire_c*cscale}
Cw_b25 b25 vss {wire_c*cscale}
Cw_b26 b26 vss {wire_c*cscale}
Cw_b27 b27 vss {wire_c*cscale}
Cw_b28 b28 vss {wire_c*cscale}
Cw_b29 b29 vss {wire_c*cscale}
Cw_b30 b30 vss {wire_c*cscale}
Cw_b31 b31 vss {wire_c*cscale}
Cw_b32 b32 vss {wire_c*cscale}
Cw_b33 b33 vss {wire_c*cscale}
Cw_b34 b34 vss {wire_c*cscale}
Cw_b35 b35 vss {wire_c*cscale}
Cw_b36 b36 vss {wire_c*cscale}
Cw_b37 b37 vss {wire_c*cscale}
Cw_b38 b38 vss {wire_c*cscale}
Cw_b39 b39 vss {wire_c*cscale}
Cw_b40 b40 vss {wire_c*cscale}
Cw_b41 b41 vss {wire_c*cscale}
Cw_b42 b42 vss {wire_c*cscale}
Cw_b43 b43 vss {wire_c*cscale}
Cw_b44 b44 vss {wire_c*cscale}
Cw_b45 b45 vss {wire_c*cscale}
Cw_b46 b46 vss {wire_c*cscale}
Cw_b47 b47 vss {wire_c*cscale}
Cw_b48 b48 vss {wire_c*cscale}
Cw_b49 b49 vss {wire_c*cscale}
Cw_b50 b50 vss {wire_c*cscale}
Cw_b51 b51 vss {wire_c*cscale}
Cw_b52 b52 vss {wire_c*cscale}
Cw_b53 b53 vss {wire_c*cscale}
Cw_b54 b54 vss {wire_c*cscale}
Cw_b55 b55 vss {wire_c*cscale}
Cw_b56 b56 vss {wire_c*cscale}
Cw_b57 b57 vss {wire_c*cscale}
Cw_b58 b58 vss {wire_c*cscale}
Cw_b59 b59 vss {wire_c*cscale}
Cw_b60 b60 vss {wire_c*cscale}
Cw_b61 b61 vss {wire_c*cscale}
Cw_b62 b62 vss {wire_c*cscale}
Cw_b63 b63 vss {wire_c*cscale}
Cw_b64 b64 vss {wire_c*cscale}
Cw_b65 b65 vss {wire_c*cscale}
Cw_b66 b66 vss {wire_c*cscale}
Cw_b67 b67 vss {wire_c*cscale}
Cw_b68 b68 vss {wire_c*cscale}
Cw_b69 b69 vss {wire_c*cscale}
Cw_b70 b70 vss {wire_c*cscale}
Cw_b71 b71 vss {wire_c*cscale}
Cw_b72 b72 vss {wire_c*cscale}
.ends tdc
