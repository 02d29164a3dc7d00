startup: bias block after a slow supply ramp from zero

* SUPPLY AND REFERENCE
.param ramp = 200u
.csparam ramp = {ramp}
VSUP sup 0 PWL(0 0 {ramp} {vdd})
RSUP sup vdd 2
VREFS refsrc 0 {vref}
RREF refsrc vref 50

* DEVICE UNDER TEST
VBLK vdd vddblk 0
X1 vddblk 0 vref ibias1 ibias2 vcm1 vcm2 bias

* OTA BIAS INPUTS
VLD1 vdd load1 0
XLD1 ibias1 ibias1 load1 load1 sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
VLD2 vdd load2 0
XLD2 ibias2 ibias2 load2 load2 sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CMFB REFERENCE INPUTS
XCM1 vdd vcm1 vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCM2 vdd vcm2 vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
save v(vdd) v(vcm1) v(vcm2) i(vld1) i(vld2) i(vblk)
let tstop = ramp + 100u
tran 10n $&tstop 0 50n uic

let iload = i(vld1)
let npts = length(iload)
let ifinal = iload[npts-1]
let vfinal = v(vdd)[npts-1]
let v90 = 0.9*vfinal
meas tran t90 when v(vdd)=v90 rise=1

* Settling is judged only on a running reference (above 1 uA) whose last
* excursion lies at least 40 us before the end. A dead current, or one still
* moving at the end, prints no time, so the row fails.
if abs(ifinal) > 1u
  let err = abs(iload-ifinal)/abs(ifinal)
  meas tran tout when err=0.02 cross=last
  let tlimit = time[npts-1] - 40u
  if tout < tlimit
    let settle = (tout - t90)*1e6
    if settle < 0
      let settle = 0
    end
    echo "settle_us = $&settle"
  else
    echo "settle_us not measured, ibias1 still outside 2% within 40 us of the end"
  end
else
  echo "settle_us not measured, the reference is off"
end

let current = ifinal*1e6
let current2 = i(vld2)[npts-1]*1e6
let supply = i(vblk)[npts-1]*1e6
let vcm1 = v(vcm1)[npts-1]
let vcm2 = v(vcm2)[npts-1]
echo "current_ua = $&current"
echo "ibias2_ua = $&current2"
echo "supply_ua = $&supply"
echo "vcm1_v = $&vcm1"
echo "vcm2_v = $&vcm2"
.endc

.end
