comparator decision delay at 1 mV overdrive
.include sg13g2_stdcell.spice

.param period = {1/12.288e6}
.param vcm = 0.6
.param overdrive = 1m

* SUPPLIES
* The comparator has its own supply source so that its current can be read apart from the bench cells.
Vdd vdd 0 {vdd}
Vddcomp vddcomp 0 {vdd}

* CLOCK
* The source is inverted by the driver, so CLK is high (precharge) for the first half period.
Vclksrc clksrc 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
Xclkdrv clk clksrc vdd 0 sg13g2_inv_1
Xregdrv clkreg clksrc vdd 0 sg13g2_inv_1
Xwireclk clk 0 cparasitic c=2f

* INPUTS
* The overdrive changes sign at every rising edge of CLK, so the latch flips at every decision.
Vinp srcp 0 pulse({vcm+overdrive/2} {vcm-overdrive/2} {period} 1n 1n {period-1n} {2*period})
Vinn srcn 0 pulse({vcm-overdrive/2} {vcm+overdrive/2} {period} 1n 1n {period-1n} {2*period})
Xrsrcp srcp inp 0 rppd w=1u l=7.5u b=0    ; OTA 2 output resistance, 2 kOhm
Xrsrcn srcn inn 0 rppd w=1u l=7.5u b=0
Xcsrcp inp 0 cap_cmim w=18.2u l=18.2u    ; OTA 2 output load, 0.5 pF
Xcsrcn inn 0 cap_cmim w=18.2u l=18.2u

* DEVICE UNDER TEST
Xdut inp inn clk 0 q qb vddcomp 0 comparator

* LOAD
* Both outputs carry a register D input and a short wire, to keep the SR latch symmetric.
Xregq regq regqb clkreg q vdd vdd 0 sg13g2_dfrbp_1
Xregqb regbq regbqb clkreg qb vdd vdd 0 sg13g2_dfrbp_1
Xwireq q 0 cparasitic c=3f
Xwireqb qb 0 cparasitic c=3f

.control
save v(clk) v(q) v(qb) v(inp) v(inn) v(vdd) i(vddcomp)
tran 5p 612n 0 20p

* SETTINGS
let supply = v(vdd)[0]
let half = supply/2
let period = 1/12.288e6
let decisions = 6
let errors = 0
let worst_rise = 0
let worst_fall = 0
let worst_cm_kick = 0
let worst_diff_kick = 0
let common = (v(inp) + v(inn))/2
let diff = v(inp) - v(inn)

* DECISIONS
* Decision 0 settles the latch from its power-up state and is not measured. Decision k (from 1) sees
* a positive overdrive when k is even.
let k = 1
repeat $&decisions
  let edge = k + 1
  let tclk = -1
  meas tran tclk when v(clk)=$&half fall=$&edge
  if tclk < 0
    echo "comparator: no CLK falling edge for decision $&k"
    let errors = errors + 1
  else
    let tq = -1
    let tqb = -1
    if k % 2 = 0
      meas tran tq when v(q)=$&half rise=1 td=$&tclk
      meas tran tqb when v(qb)=$&half fall=1 td=$&tclk
    else
      meas tran tq when v(q)=$&half fall=1 td=$&tclk
      meas tran tqb when v(qb)=$&half rise=1 td=$&tclk
    end
    if tq < tclk | tq > tclk + period/2
      echo "comparator: q did not switch at decision $&k"
      let errors = errors + 1
    end
    if tqb < tclk | tqb > tclk + period/2
      echo "comparator: qb did not switch at decision $&k"
      let errors = errors + 1
    end

    * hold through precharge
    * Each output must stay within 10% of its rail from 1 ns after its crossing to the next falling edge.
    let hold_from = tq + 1n
    if tqb > tq
      let hold_from = tqb + 1n
    end
    let hold_to = tclk + period - 0.2n
    meas tran qmin min v(q) from=$&hold_from to=$&hold_to
    meas tran qmax max v(q) from=$&hold_from to=$&hold_to
    meas tran qbmin min v(qb) from=$&hold_from to=$&hold_to
    meas tran qbmax max v(qb) from=$&hold_from to=$&hold_to
    if k % 2 = 0
      if qmin < 0.9*supply | qbmax > 0.1*supply
        echo "comparator: outputs not held after decision $&k"
        let errors = errors + 1
      end
    else
      if qmax > 0.1*supply | qbmin < 0.9*supply
        echo "comparator: outputs not held after decision $&k"
        let errors = errors + 1
      end
    end

    * kickback on the input pins
    let kick_from = tclk - 1n
    let kick_to = tclk + 5n
    meas tran cm_before find v(common) at=$&kick_from
    meas tran cm_low min v(common) from=$&tclk to=$&kick_to
    meas tran diff_before find v(diff) at=$&kick_from
    meas tran diff_low min v(diff) from=$&tclk to=$&kick_to
    meas tran diff_high max v(diff) from=$&tclk to=$&kick_to
    if cm_before - cm_low > worst_cm_kick
      let worst_cm_kick = cm_before - cm_low
    end
    if diff_high - diff_before > worst_diff_kick
      let worst_diff_kick = diff_high - diff_before
    end
    if diff_before - diff_low > worst_diff_kick
      let worst_diff_kick = diff_before - diff_low
    end

    let dq = tq - tclk
    let dqb = tqb - tclk
    if k % 2 = 0
      let rise = dq
      let fall = dqb
    else
      let rise = dqb
      let fall = dq
    end
    if rise > worst_rise
      let worst_rise = rise
    end
    if fall > worst_fall
      let worst_fall = fall
    end
  end
  let k = k + 1
end

* SUPPLY CURRENT
let t_start = period/2 + period
let t_stop = t_start + decisions*period
meas tran icomp avg i(vddcomp) from=$&t_start to=$&t_stop

* FIGURES
* A missed decision leaves the delay figures unprinted, so the row fails rather than passes.
echo "decision_errors = $&errors"
if errors = 0
  let delay_rise_ns = worst_rise*1e9
  let delay_fall_ns = worst_fall*1e9
  let delay_ns = delay_rise_ns
  if delay_fall_ns > delay_ns
    let delay_ns = delay_fall_ns
  end
  let current_ua = -icomp*1e6
  echo "delay_ns = $&delay_ns"
  echo "delay_rise_ns = $&delay_rise_ns"
  echo "delay_fall_ns = $&delay_fall_ns"
  echo "current_ua = $&current_ua"
  let kickback_cm_mv = worst_cm_kick*1e3
  let kickback_diff_mv = worst_diff_kick*1e3
  echo "kickback_cm_mv = $&kickback_cm_mv"
  echo "kickback_diff_mv = $&kickback_diff_mv"
end
.endc
.end
