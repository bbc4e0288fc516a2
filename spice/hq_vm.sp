* ---------------------------------------------------------------------------
* hq_vm.sp    one beam: switching quads, tails, common-base combiner
* ---------------------------------------------------------------------------
* The I and Q input pairs live in hq_core. Their collectors (C_P, C_N) feed
* the quad emitters here, and their tail nodes (E) are held by the sg13_lv
* tails below. Both cells sum at the combiner emitters EP and EN.

.subckt hq_vm I_CP I_CN I_E I_VCTLP I_VCTLN Q_CP Q_CN Q_E Q_VCTLP Q_VCTLN
+ OUT_P OUT_N ITAIL VB_CB VCC GND

* ---------------------------------------------------------------------------
* Tails
* ---------------------------------------------------------------------------
* The tail drains sit near 0.25 V, where the 0.5 um devices still lose some
* current to output conductance, so the ratio is 66 rather than 60.

XMD  ITAIL ITAIL GND GND sg13_lv_nmos w=10u  l=0.5u ng=1  as=3.4p   ad=3.4p   ps=20.7u  pd=20.7u   $ takes the 100 uA reference
XMTI I_E   ITAIL GND GND sg13_lv_nmos w=660u l=0.5u ng=66 as=112.2p ad=112.2p ps=704.9u pd=704.9u  $ 6 mA at 0.25 V drain
XMTQ Q_E   ITAIL GND GND sg13_lv_nmos w=660u l=0.5u ng=66 as=112.2p ad=112.2p ps=704.9u pd=704.9u  $ 6 mA at 0.25 V drain
XCT  ITAIL GND cap_cmim w=20u l=20u                                                               $ 0.6 pF keeps tail noise out of the band

* ---------------------------------------------------------------------------
* Switching quads
* ---------------------------------------------------------------------------
* Every quad transistor is six separate Nx1 instances, 1.5 mA mean, so it
* runs at 0.25 mA per instance like the DAC's diode loads and averages six
* area draws. Emitter resistors of one VT in diodes and quads cut the
* steering offset further but raised the pairs' collector impedance, whose
* change with code then moved the filter taps through the pairs' Cbc: they
* are left out (doc/notes/steering-offset.md).
* A positive code pulls more current from VCTLP, so VCTLN rises and the C_P
* current goes to EP.

* I cell
XQia1  EP  I_VCTLN  I_CP       GND  npn13G2 Nx=1               $ 0.25 mA at code 0, the diode loads' density
XQia2  EP  I_VCTLN  I_CP       GND  npn13G2 Nx=1
XQia3  EP  I_VCTLN  I_CP       GND  npn13G2 Nx=1
XQia4  EP  I_VCTLN  I_CP       GND  npn13G2 Nx=1
XQia5  EP  I_VCTLN  I_CP       GND  npn13G2 Nx=1
XQia6  EP  I_VCTLN  I_CP       GND  npn13G2 Nx=1
XQib1  EN  I_VCTLP  I_CP       GND  npn13G2 Nx=1
XQib2  EN  I_VCTLP  I_CP       GND  npn13G2 Nx=1
XQib3  EN  I_VCTLP  I_CP       GND  npn13G2 Nx=1
XQib4  EN  I_VCTLP  I_CP       GND  npn13G2 Nx=1
XQib5  EN  I_VCTLP  I_CP       GND  npn13G2 Nx=1
XQib6  EN  I_VCTLP  I_CP       GND  npn13G2 Nx=1
XQic1  EP  I_VCTLP  I_CN       GND  npn13G2 Nx=1
XQic2  EP  I_VCTLP  I_CN       GND  npn13G2 Nx=1
XQic3  EP  I_VCTLP  I_CN       GND  npn13G2 Nx=1
XQic4  EP  I_VCTLP  I_CN       GND  npn13G2 Nx=1
XQic5  EP  I_VCTLP  I_CN       GND  npn13G2 Nx=1
XQic6  EP  I_VCTLP  I_CN       GND  npn13G2 Nx=1
XQid1  EN  I_VCTLN  I_CN       GND  npn13G2 Nx=1
XQid2  EN  I_VCTLN  I_CN       GND  npn13G2 Nx=1
XQid3  EN  I_VCTLN  I_CN       GND  npn13G2 Nx=1
XQid4  EN  I_VCTLN  I_CN       GND  npn13G2 Nx=1
XQid5  EN  I_VCTLN  I_CN       GND  npn13G2 Nx=1
XQid6  EN  I_VCTLN  I_CN       GND  npn13G2 Nx=1

* Q cell
XQqa1  EP  Q_VCTLN  Q_CP       GND  npn13G2 Nx=1
XQqa2  EP  Q_VCTLN  Q_CP       GND  npn13G2 Nx=1
XQqa3  EP  Q_VCTLN  Q_CP       GND  npn13G2 Nx=1
XQqa4  EP  Q_VCTLN  Q_CP       GND  npn13G2 Nx=1
XQqa5  EP  Q_VCTLN  Q_CP       GND  npn13G2 Nx=1
XQqa6  EP  Q_VCTLN  Q_CP       GND  npn13G2 Nx=1
XQqb1  EN  Q_VCTLP  Q_CP       GND  npn13G2 Nx=1
XQqb2  EN  Q_VCTLP  Q_CP       GND  npn13G2 Nx=1
XQqb3  EN  Q_VCTLP  Q_CP       GND  npn13G2 Nx=1
XQqb4  EN  Q_VCTLP  Q_CP       GND  npn13G2 Nx=1
XQqb5  EN  Q_VCTLP  Q_CP       GND  npn13G2 Nx=1
XQqb6  EN  Q_VCTLP  Q_CP       GND  npn13G2 Nx=1
XQqc1  EP  Q_VCTLP  Q_CN       GND  npn13G2 Nx=1
XQqc2  EP  Q_VCTLP  Q_CN       GND  npn13G2 Nx=1
XQqc3  EP  Q_VCTLP  Q_CN       GND  npn13G2 Nx=1
XQqc4  EP  Q_VCTLP  Q_CN       GND  npn13G2 Nx=1
XQqc5  EP  Q_VCTLP  Q_CN       GND  npn13G2 Nx=1
XQqc6  EP  Q_VCTLP  Q_CN       GND  npn13G2 Nx=1
XQqd1  EN  Q_VCTLN  Q_CN       GND  npn13G2 Nx=1
XQqd2  EN  Q_VCTLN  Q_CN       GND  npn13G2 Nx=1
XQqd3  EN  Q_VCTLN  Q_CN       GND  npn13G2 Nx=1
XQqd4  EN  Q_VCTLN  Q_CN       GND  npn13G2 Nx=1
XQqd5  EN  Q_VCTLN  Q_CN       GND  npn13G2 Nx=1
XQqd6  EN  Q_VCTLN  Q_CN       GND  npn13G2 Nx=1

* ---------------------------------------------------------------------------
* Combiner
* ---------------------------------------------------------------------------
* Bases on VB_CB, a little below VCC, so the base-collector junctions stay
* off at the output swing. The local bypass is the stage's RF ground.

XQcp1 OUT_P VB_CB EP GND npn13G2 Nx=4  $ Nx4 at 2 mA: 0.5 mA per Nx, fT near 250 GHz
XQcp2 OUT_P VB_CB EP GND npn13G2 Nx=4
XQcp3 OUT_P VB_CB EP GND npn13G2 Nx=4
XQcn1 OUT_N VB_CB EN GND npn13G2 Nx=4
XQcn2 OUT_N VB_CB EN GND npn13G2 Nx=4
XQcn3 OUT_N VB_CB EN GND npn13G2 Nx=4
XCB1  VB_CB VCC cap_cmim w=36u l=36u  $ 2 pF: 2.8 ohm at 28 GHz
XCB2  VB_CB VCC cap_cmim w=36u l=36u  $ 2 pF, to VCC so VB_CB follows the supply ramp

.ends hq_vm
