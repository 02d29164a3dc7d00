.subckt comparator inp inn clk reset q qb vdd vss

* CLOCK GATE
* clkb is high while CLK is low and reset is released, so the latch evaluates on the falling edge
* of CLK. Held in reset, the integrators' outputs are shorted, and the latch would sit metastable
* on a zero input at every edge, so it stays in precharge and the SR latch keeps its state.
* Reset is released just after a rising edge of CLK, while clkb is already low. With CLK stopped
* high in reset, both PMOS of the stack are off, so XMclkt holds the node between them.
XMclkn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; fast precharge edge, not timed
XMrstn clkb reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; static while converting
XMrstp clkm reset vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; in series with XMclkp, both twice the former 2 um
XMclkp clkb clk clkm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; the stack matches the former 2 um inverter, 0.1 ns rise into about 12 fF at ss_cold
XMclkt clkm reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; holds clkm low in reset while CLK is stopped high, no current

* STRONGARM LATCH
XMtail tail clkb vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    ; half the pair width, stays in triode while evaluating
XMinp xp inp tail vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u    ; sets the delay at 0.55 V common mode and ss_cold
XMinn xn inn tail vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u    ; matched to XMinp
XMlatnp set_n reset_n xp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; wider loads the pair's drains and was slower
XMlatnn reset_n set_n xn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; matched to XMlatnp
XMlatpp set_n reset_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; same as the NMOS, wider was slower
XMlatpn reset_n set_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; matched to XMlatpp

* PRECHARGE
* The pair's drains are precharged as well, so no charge from the last decision is left there. The
* tail is pulled up too, because in precharge the pair would otherwise hold it only in weak
* inversion against the tail device's leakage, for the whole of reset or a stopped clock.
XMpreop set_n clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; small, 40 ns of precharge is ample
XMpreon reset_n clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; matched to XMpreop
XMprexp xp clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; small, 40 ns of precharge is ample
XMprexn xn clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; matched to XMprexp
XMpretail tail clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; as small as the others, XMtail discharges it in picoseconds

* LATCH BUFFERS
* An inverter on each side gives set_n and reset_n the same load whatever bit the latch holds.
* Driven straight into the NAND stacks, the load depended on the stored bit through the PMOS
* gate capacitance, and at ff, 125 C and 1.08 V with a 0.65 V input common mode the latch
* flipped at every decision against 1 mV.
XMbufsn set set_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; light load on the StrongARM output
XMbufsp set set_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; twice the NMOS, set rises while set_n falls
XMbufrn rst reset_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; matched to XMbufsn
XMbufrp rst reset_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; matched to XMbufsp

* SR LATCH
* set rises when inp is above inn, which sets q. The buffers make the inputs active high, so the
* latch is built from two NOR2 gates. Once a decision has set q, both PMOS of the set side's stack
* are off until precharge, so XMsett ties the node between them to VSS (and XMrstt on the other side).
XMsetn1 qb set vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u    ; standard-cell NOR2 size
XMsetn2 qb q vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u    ; standard-cell NOR2 size
XMsetp1 setmid set vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.76p ad=0.76p ps=5.16u pd=5.16u    ; series pair, twice the NAND2 width
XMsetp2 qb q setmid vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.76p ad=0.76p ps=5.16u pd=5.16u    ; series pair, twice the NAND2 width
XMsett setmid set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; holds setmid while set and q are high, no current
XMrstn1 q rst vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u    ; matched to XMsetn1
XMrstn2 q qb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u    ; matched to XMsetn2
XMrstp1 rstmid rst vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.76p ad=0.76p ps=5.16u pd=5.16u    ; matched to XMsetp1
XMrstp2 q qb rstmid vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.76p ad=0.76p ps=5.16u pd=5.16u    ; matched to XMsetp2
XMrstt rstmid rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; matched to XMsett

* WIRE LOADS
Xwireset set_n vss cparasitic c=1f
Xwirereset reset_n vss cparasitic c=1f
Xwireclk clkb vss cparasitic c=1f
.ends comparator
