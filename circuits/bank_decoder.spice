.subckt bd_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; twice the NMOS for even edges
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; small, the lines change only in reset
.ends bd_inv

* SLOW TRIM ENABLE
* sb passes tb in the slow range and is pulled up in the fast range, so s = trim and not fast.
* This takes the place of a NOR2, whose series node floats with both inputs high, and leaves no
* node undriven in any state.
.subckt bd_slow_enable tb fast fastb s sb vdd vss
XMTN tb fastb sb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; pass gate, low side, as the inverter NMOS
XMTP tb fast sb vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; pass gate, high side, as the inverter PMOS
XMPU sb fastb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; holds sb high in the fast range, as the inverter PMOS
XI sb s vdd vss bd_inv
.ends bd_slow_enable

.subckt bank_decoder fast trim0 trim1 trim2 trim3 fastb t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b vdd vss

* RANGE AND TRIM COMPLEMENTS
XIF fast fastb vdd vss bd_inv
XIT0 trim0 t0b vdd vss bd_inv
XIT1 trim1 t1b vdd vss bd_inv
XIT2 trim2 t2b vdd vss bd_inv
XIT3 trim3 t3b vdd vss bd_inv

* SLOW-RANGE TRIM SLICES
XS0 t0b fast fastb s0 s0b vdd vss bd_slow_enable
XS1 t1b fast fastb s1 s1b vdd vss bd_slow_enable
XS2 t2b fast fastb s2 s2b vdd vss bd_slow_enable
XS3 t3b fast fastb s3 s3b vdd vss bd_slow_enable

* WIRE LOADS
* Each line runs to integrator 1, integrator 2 and the Cc DAC.
XWFB fastb vss cparasitic c=30f
XWT0B t0b vss cparasitic c=30f
XWT1B t1b vss cparasitic c=30f
XWT2B t2b vss cparasitic c=30f
XWT3B t3b vss cparasitic c=30f
XWS0 s0 vss cparasitic c=30f
XWS1 s1 vss cparasitic c=30f
XWS2 s2 vss cparasitic c=30f
XWS3 s3 vss cparasitic c=30f
XWS0B s0b vss cparasitic c=30f
XWS1B s1b vss cparasitic c=30f
XWS2B s2b vss cparasitic c=30f
XWS3B s3b vss cparasitic c=30f
.ends bank_decoder
