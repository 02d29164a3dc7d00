.subckt de_buf a y vdd vss
XMP1 ab a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1 ab a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 y ab vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u      ; 60 um of driver gate in well under 1 ns
XMN2 y ab vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends de_buf

* SLICE DRIVER
* A NOR gate on VREF, so the plate swings exactly from VSS to VREF. Its PMOS pair has only 0.6 V
* of gate drive and runs in weak inversion at ss_cold, where it charges the plate at a nearly
* constant current. At about 0.07 um per fF of slice the plate is within 5% of VREF 9 ns after
* the clock edge there.
.subckt de_drive drv data eb m vref vss wp=1u ng=1 wn=0.5u
XMPA m eb vref vref sg13_lv_pmos w={wp} l=0.13u ng={ng} as={wp/ng*(ng>1 ? 0.68u+(ng-2)*0.19u : 0.34u)} ad={ng>1 ? wp*0.19u : wp*0.34u} ps={ng>1 ? 2*(wp/ng*(1+ng/2)+0.68u+(ng-2)*0.19u) : 2*wp+0.68u} pd={ng>1 ? wp+ng*0.38u : 2*wp+0.68u}
XMPB drv data m vref sg13_lv_pmos w={wp} l=0.13u ng={ng} as={wp/ng*(ng>1 ? 0.68u+(ng-2)*0.19u : 0.34u)} ad={ng>1 ? wp*0.19u : wp*0.34u} ps={ng>1 ? 2*(wp/ng*(1+ng/2)+0.68u+(ng-2)*0.19u) : 2*wp+0.68u} pd={ng>1 ? wp+ng*0.38u : 2*wp+0.68u}
XMNA drv eb vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
XMNB drv data vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends de_drive

* SWITCHED SLICE
* The series switch takes a disabled slice off vg2, where it would slow OTA 2 in the fast range.
* Its plate then sits at VSS on both sides, so nothing floats and no charge is kept. In a disabled
* slice both PMOS of the driver are off whenever data is high, so XMZ ties the node between them to
* VSS. The eb-gated PMOS is then off, so the tie carries no current.
.subckt de_slice vg data en eb vref vss w=5u wp=1u ng=1 wn=0.5u wsw=1u
XD drv data eb m vref vss de_drive wp={wp} ng={ng} wn={wn}
XMZ m eb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            ; as small as the plate tie, it only holds a node
XC top drv cap_cmim w={w} l={w}
XMS top en vg vss sg13_lv_nmos w={wsw} l=0.13u ng=1 as={wsw*0.34e-6} ad={wsw*0.34e-6} ps={2*wsw+0.68e-6} pd={2*wsw+0.68e-6}
XMT top eb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends de_slice

* CC BANK, ONE SIDE
* Same slicing as the C2 bank, so k0 = Cc/C2 = 0.1085 holds at every trim code and range.
.subckt de_bank vg data fast fastb t0 t1 t2 t3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b vref vss
XDF drvf data vss mf vref vss de_drive wp=10u ng=2
XCF vg drvf cap_cmim w=9.62u l=9.62u                                                           ; fast slice, 0.140 pF, always in
XSF0 vg data t0 t0b vref vss de_slice w=1.83u wp=0.5u wsw=0.5u                             ; 5.3 fF
XSF1 vg data t1 t1b vref vss de_slice w=2.61u wp=1u wsw=0.5u                               ; 10.7 fF
XSF2 vg data t2 t2b vref vss de_slice w=3.72u wp=1.5u wsw=0.5u                             ; 21 fF
XSF3 vg data t3 t3b vref vss de_slice w=5.28u wp=3u wsw=0.5u                               ; 43 fF
XSS vg data fastb fast vref vss de_slice w=16.69u wp=30u ng=6 wn=1u wsw=4u                 ; slow slice, 0.421 pF
XSS0 vg data s0 s0b vref vss de_slice w=3.21u wp=1u wsw=0.5u                               ; 16 fF
XSS1 vg data s1 s1b vref vss de_slice w=4.56u wp=2.5u wsw=0.5u                             ; 32 fF
XSS2 vg data s2 s2b vref vss de_slice w=6.47u wp=4.5u wsw=1u                               ; 64 fF
XSS3 vg data s3 s3b vref vss de_slice w=9.18u wp=9u ng=2 wsw=2u                            ; 128 fF
.ends de_bank

.subckt dac_eld bit bitb vref vg2p vg2n fast fastb trim0 trim1 trim2 trim3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b vdd vss

* DATA BUFFERS
* The drivers load a data line with about 60 um of gate, which the register in ctrl cannot drive
* fast, so each bank has its own buffer.
XBP0 bitb pdata vdd vss de_buf
XBN0 bit ndata vdd vss de_buf

* BANKS
* A one drives the vg2p plates up, which steps integrator 2 down by Cc/C2 of the DAC swing.
XBP vg2p pdata fast fastb trim0 trim1 trim2 trim3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b vref vss de_bank
XBN vg2n ndata fast fastb trim0 trim1 trim2 trim3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b vref vss de_bank

* WIRE LOADS
XCWP vg2p vss cparasitic c=15f
XCWN vg2n vss cparasitic c=15f
.ends dac_eld
