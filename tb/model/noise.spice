* sprowl model: comparator noise at each code's trip point, output d1 - d2 of the first stage
.include @HEADER@
.include @NETLIST@
* KLU gives wrong .noise results
.option sparse

* One comparator a code at its nominal threshold, with both inputs at the ideal share
.subckt model_noise vdd vss vdiv level=0.25
xref vdd vss v2 vb sprowl_ref
xcmp vdd vss vdiv vsel vb out1 sprowl_cmp
vsel vsel vss {level}
.ends model_noise

vdd0 vdd0 0 0.9
vdiv0 vdiv0 0 dc 0.250000 ac 1
x0 vdd0 0 vdiv0 model_noise level=0.250000
vdd1 vdd1 0 1.0
vdiv1 vdiv1 0 dc 0.277778 ac 1
x1 vdd1 0 vdiv1 model_noise level=0.277778
vdd2 vdd2 0 1.1
vdiv2 vdiv2 0 dc 0.305556 ac 1
x2 vdd2 0 vdiv2 model_noise level=0.305556
vdd3 vdd3 0 1.2
vdiv3 vdiv3 0 dc 0.333333 ac 1
x3 vdd3 0 vdiv3 model_noise level=0.333333
vdd4 vdd4 0 1.3
vdiv4 vdiv4 0 dc 0.361111 ac 1
x4 vdd4 0 vdiv4 model_noise level=0.361111
vdd5 vdd5 0 1.4
vdiv5 vdiv5 0 dc 0.388889 ac 1
x5 vdd5 0 vdiv5 model_noise level=0.388889
vdd6 vdd6 0 1.5
vdiv6 vdiv6 0 dc 0.416667 ac 1
x6 vdd6 0 vdiv6 model_noise level=0.416667
vdd7 vdd7 0 1.6
vdiv7 vdiv7 0 dc 0.444444 ac 1
x7 vdd7 0 vdiv7 model_noise level=0.444444

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(x0.xcmp.d1, x0.xcmp.d2) vdiv0 dec 20 1 10meg
setplot noise1
wrdata noise0.txt onoise_spectrum inoise_spectrum
noise v(x1.xcmp.d1, x1.xcmp.d2) vdiv1 dec 20 1 10meg
setplot noise3
wrdata noise1.txt onoise_spectrum inoise_spectrum
noise v(x2.xcmp.d1, x2.xcmp.d2) vdiv2 dec 20 1 10meg
setplot noise5
wrdata noise2.txt onoise_spectrum inoise_spectrum
noise v(x3.xcmp.d1, x3.xcmp.d2) vdiv3 dec 20 1 10meg
setplot noise7
wrdata noise3.txt onoise_spectrum inoise_spectrum
noise v(x4.xcmp.d1, x4.xcmp.d2) vdiv4 dec 20 1 10meg
setplot noise9
wrdata noise4.txt onoise_spectrum inoise_spectrum
noise v(x5.xcmp.d1, x5.xcmp.d2) vdiv5 dec 20 1 10meg
setplot noise11
wrdata noise5.txt onoise_spectrum inoise_spectrum
noise v(x6.xcmp.d1, x6.xcmp.d2) vdiv6 dec 20 1 10meg
setplot noise13
wrdata noise6.txt onoise_spectrum inoise_spectrum
noise v(x7.xcmp.d1, x7.xcmp.d2) vdiv7 dec 20 1 10meg
setplot noise15
wrdata noise7.txt onoise_spectrum inoise_spectrum
.endc
.end
