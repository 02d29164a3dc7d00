OTA 1 loop gain in its integrator, differential and common mode
.include $ROOT/benches/loop_filter_ac.inc

* OPERATING POINT
* Newton fails from the include's guesses at every corner, and ngspice then steps gmin. Some of
* those steps need more than the default 100 iterations, and whether they finished within 100
* turned on details as small as the order of the wire capacitors. A step that ran out sent ngspice
* to a transient operating point, in which the resonator loop had not settled. The limit is raised
* to 500. The operating point is the same from every start that converges.
.option itl1=500

.control
op
set wr_singlescale
set wr_vecnames
let outp=v(o1p)
let outn=v(o1n)
wrdata ota1_op.txt outp outn

* DIFFERENTIAL, VOLTAGE INJECTION
alter @vprobe1p[acmag]=0.5
alter @vprobe1n[acmag]=0.5
alter @vprobe1n[acphase]=180
ac dec 40 10 1g
let outp=v(o1p)
let outn=v(o1n)
let fbp=v(f1p)
let fbn=v(f1n)
wrdata ota1_dv.txt outp outn fbp fbn

* DIFFERENTIAL, CURRENT INJECTION
alter @vprobe1p[acmag]=0
alter @vprobe1n[acmag]=0
alter @iinject1p[acmag]=0.5
alter @iinject1n[acmag]=0.5
alter @iinject1n[acphase]=180
ac dec 40 10 1g
let probep=-i(vprobe1p)
let proben=-i(vprobe1n)
wrdata ota1_di.txt probep proben

* COMMON MODE, VOLTAGE INJECTION
alter @iinject1p[acmag]=0
alter @iinject1n[acmag]=0
alter @iinject1n[acphase]=0
alter @vprobe1p[acmag]=1
alter @vprobe1n[acmag]=1
alter @vprobe1n[acphase]=0
ac dec 40 10 1g
let outp=v(o1p)
let outn=v(o1n)
let fbp=v(f1p)
let fbn=v(f1n)
wrdata ota1_cv.txt outp outn fbp fbn

* COMMON MODE, CURRENT INJECTION
alter @vprobe1p[acmag]=0
alter @vprobe1n[acmag]=0
alter @iinject1p[acmag]=1
alter @iinject1n[acmag]=1
ac dec 40 10 1g
let probep=-i(vprobe1p)
let proben=-i(vprobe1n)
wrdata ota1_ci.txt probep proben

* OPEN-LOOP GAIN, DRIVEN FROM THE INPUT
alter @iinject1p[acmag]=0
alter @iinject1n[acmag]=0
alter @vinp[acmag]=1
ac dec 40 10 1g
let outp=v(o1p)
let outn=v(o1n)
let vgp=v(vg1p)
let vgn=v(vg1n)
wrdata ota1_gain.txt outp outn vgp vgn
.endc
.end
