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
* area draws. Each instance has its own emitter resistor with the same drop
* as a diode load's, so the diode-to-quad weight law still holds at dc while
* the draws weigh less against a code step. The quads keep the kit's
* self-heating, as the diode loads do, so both sides of the law heat alike.
* A positive code pulls more current from VCTLP, so VCTLN rises and the C_P
* current goes to EP.

* I cell
XQia1  EP  I_VCTLN  emit_ia1  GND  npn13G2 Nx=1               $ 0.25 mA at code 0, the diode loads' density
XRia1  emit_ia1  I_CP      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQia2  EP  I_VCTLN  emit_ia2  GND  npn13G2 Nx=1
XRia2  emit_ia2  I_CP      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQia3  EP  I_VCTLN  emit_ia3  GND  npn13G2 Nx=1
XRia3  emit_ia3  I_CP      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQia4  EP  I_VCTLN  emit_ia4  GND  npn13G2 Nx=1
XRia4  emit_ia4  I_CP      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQia5  EP  I_VCTLN  emit_ia5  GND  npn13G2 Nx=1
XRia5  emit_ia5  I_CP      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQia6  EP  I_VCTLN  emit_ia6  GND  npn13G2 Nx=1
XRia6  emit_ia6  I_CP      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQib1  EN  I_VCTLP  emit_ib1  GND  npn13G2 Nx=1
XRib1  emit_ib1  I_CP      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQib2  EN  I_VCTLP  emit_ib2  GND  npn13G2 Nx=1
XRib2  emit_ib2  I_CP      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQib3  EN  I_VCTLP  emit_ib3  GND  npn13G2 Nx=1
XRib3  emit_ib3  I_CP      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQib4  EN  I_VCTLP  emit_ib4  GND  npn13G2 Nx=1
XRib4  emit_ib4  I_CP      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQib5  EN  I_VCTLP  emit_ib5  GND  npn13G2 Nx=1
XRib5  emit_ib5  I_CP      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQib6  EN  I_VCTLP  emit_ib6  GND  npn13G2 Nx=1
XRib6  emit_ib6  I_CP      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQic1  EP  I_VCTLP  emit_ic1  GND  npn13G2 Nx=1
XRic1  emit_ic1  I_CN      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQic2  EP  I_VCTLP  emit_ic2  GND  npn13G2 Nx=1
XRic2  emit_ic2  I_CN      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQic3  EP  I_VCTLP  emit_ic3  GND  npn13G2 Nx=1
XRic3  emit_ic3  I_CN      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQic4  EP  I_VCTLP  emit_ic4  GND  npn13G2 Nx=1
XRic4  emit_ic4  I_CN      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQic5  EP  I_VCTLP  emit_ic5  GND  npn13G2 Nx=1
XRic5  emit_ic5  I_CN      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQic6  EP  I_VCTLP  emit_ic6  GND  npn13G2 Nx=1
XRic6  emit_ic6  I_CN      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQid1  EN  I_VCTLN  emit_id1  GND  npn13G2 Nx=1
XRid1  emit_id1  I_CN      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQid2  EN  I_VCTLN  emit_id2  GND  npn13G2 Nx=1
XRid2  emit_id2  I_CN      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQid3  EN  I_VCTLN  emit_id3  GND  npn13G2 Nx=1
XRid3  emit_id3  I_CN      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQid4  EN  I_VCTLN  emit_id4  GND  npn13G2 Nx=1
XRid4  emit_id4  I_CN      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQid5  EN  I_VCTLN  emit_id5  GND  npn13G2 Nx=1
XRid5  emit_id5  I_CN      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQid6  EN  I_VCTLN  emit_id6  GND  npn13G2 Nx=1
XRid6  emit_id6  I_CN      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads

* Q cell
XQqa1  EP  Q_VCTLN  emit_qa1  GND  npn13G2 Nx=1
XRqa1  emit_qa1  Q_CP      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQqa2  EP  Q_VCTLN  emit_qa2  GND  npn13G2 Nx=1
XRqa2  emit_qa2  Q_CP      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQqa3  EP  Q_VCTLN  emit_qa3  GND  npn13G2 Nx=1
XRqa3  emit_qa3  Q_CP      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQqa4  EP  Q_VCTLN  emit_qa4  GND  npn13G2 Nx=1
XRqa4  emit_qa4  Q_CP      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQqa5  EP  Q_VCTLN  emit_qa5  GND  npn13G2 Nx=1
XRqa5  emit_qa5  Q_CP      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQqa6  EP  Q_VCTLN  emit_qa6  GND  npn13G2 Nx=1
XRqa6  emit_qa6  Q_CP      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQqb1  EN  Q_VCTLP  emit_qb1  GND  npn13G2 Nx=1
XRqb1  emit_qb1  Q_CP      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQqb2  EN  Q_VCTLP  emit_qb2  GND  npn13G2 Nx=1
XRqb2  emit_qb2  Q_CP      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQqb3  EN  Q_VCTLP  emit_qb3  GND  npn13G2 Nx=1
XRqb3  emit_qb3  Q_CP      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQqb4  EN  Q_VCTLP  emit_qb4  GND  npn13G2 Nx=1
XRqb4  emit_qb4  Q_CP      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQqb5  EN  Q_VCTLP  emit_qb5  GND  npn13G2 Nx=1
XRqb5  emit_qb5  Q_CP      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQqb6  EN  Q_VCTLP  emit_qb6  GND  npn13G2 Nx=1
XRqb6  emit_qb6  Q_CP      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQqc1  EP  Q_VCTLP  emit_qc1  GND  npn13G2 Nx=1
XRqc1  emit_qc1  Q_CN      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQqc2  EP  Q_VCTLP  emit_qc2  GND  npn13G2 Nx=1
XRqc2  emit_qc2  Q_CN      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQqc3  EP  Q_VCTLP  emit_qc3  GND  npn13G2 Nx=1
XRqc3  emit_qc3  Q_CN      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQqc4  EP  Q_VCTLP  emit_qc4  GND  npn13G2 Nx=1
XRqc4  emit_qc4  Q_CN      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQqc5  EP  Q_VCTLP  emit_qc5  GND  npn13G2 Nx=1
XRqc5  emit_qc5  Q_CN      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQqc6  EP  Q_VCTLP  emit_qc6  GND  npn13G2 Nx=1
XRqc6  emit_qc6  Q_CN      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQqd1  EN  Q_VCTLN  emit_qd1  GND  npn13G2 Nx=1
XRqd1  emit_qd1  Q_CN      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQqd2  EN  Q_VCTLN  emit_qd2  GND  npn13G2 Nx=1
XRqd2  emit_qd2  Q_CN      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQqd3  EN  Q_VCTLN  emit_qd3  GND  npn13G2 Nx=1
XRqd3  emit_qd3  Q_CN      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQqd4  EN  Q_VCTLN  emit_qd4  GND  npn13G2 Nx=1
XRqd4  emit_qd4  Q_CN      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQqd5  EN  Q_VCTLN  emit_qd5  GND  npn13G2 Nx=1
XRqd5  emit_qd5  Q_CN      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads
XQqd6  EN  Q_VCTLN  emit_qd6  GND  npn13G2 Nx=1
XRqd6  emit_qd6  Q_CN      GND  rppd w=2u l=0.53u b=0         $ 104 ohm: 26 mV at 0.25 mA, as the diode loads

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
XCB2  VB_CB GND cap_cmim w=36u l=36u  $ 2 pF, half to each rail

.ends hq_vm
