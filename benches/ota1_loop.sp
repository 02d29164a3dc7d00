OTA 1 loop gain in its integrator, differential and common mode
.include $ROOT/benches/loop_filter_ac.inc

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
