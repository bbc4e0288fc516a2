* ---------------------------------------------------------------------------
* hq_buf.sp    degenerated cascode input buffer
* ---------------------------------------------------------------------------
* The input is not terminated. The bases are biased through 2 kohm from
* VB_BUF, which costs little noise, so the pins see almost the whole EMF.

.subckt hq_buf RFIN_P RFIN_N OUT_P OUT_N VB_BUF VB_CAS ITAIL VCC GND

* ---------------------------------------------------------------------------
* Input coupling and bias
* ---------------------------------------------------------------------------
XCIP RFIN_P bp cap_cmim w=18u l=18u           $ 0.5 pF: 11 ohm at 28 GHz
XCIN RFIN_N bn cap_cmim w=18u l=18u
XRBP VB_BUF bp GND rppd w=0.5u l=3.6u b=0      $ 2 kohm base feed, low noise current
XRBN VB_BUF bn GND rppd w=0.5u l=3.6u b=0

* ---------------------------------------------------------------------------
* Input pair
* ---------------------------------------------------------------------------
* Four Nx1 instances a side at 0.75 mA, like the modulator pairs, each with
* a 14 ohm ballast; the pair then shares VB_IN's bias level.

XQP1 cp bp ep1 GND npn13G2 Nx=1                $ Nx1 at 0.75 mA: fT 285 GHz
XQP2 cp bp ep2 GND npn13G2 Nx=1
XQP3 cp bp ep3 GND npn13G2 Nx=1
XQP4 cp bp ep4 GND npn13G2 Nx=1
XQN1 cn bn en1 GND npn13G2 Nx=1
XQN2 cn bn en2 GND npn13G2 Nx=1
XQN3 cn bn en3 GND npn13G2 Nx=1
XQN4 cn bn en4 GND npn13G2 Nx=1
XREP1 ep1 tail GND rppd w=12u l=0.4u b=0       $ 14 ohm: 3.6 ohm a side for gm
XREP2 ep2 tail GND rppd w=12u l=0.4u b=0
XREP3 ep3 tail GND rppd w=12u l=0.4u b=0
XREP4 ep4 tail GND rppd w=12u l=0.4u b=0
XREN1 en1 tail GND rppd w=12u l=0.4u b=0
XREN2 en2 tail GND rppd w=12u l=0.4u b=0
XREN3 en3 tail GND rppd w=12u l=0.4u b=0
XREN4 en4 tail GND rppd w=12u l=0.4u b=0

* ---------------------------------------------------------------------------
* Tail
* ---------------------------------------------------------------------------
XMD ITAIL ITAIL GND GND sg13_lv_nmos w=10u  l=0.5u ng=1  as=3.4p   ad=3.4p   ps=20.7u  pd=20.7u   $ takes the 100 uA reference
XMT tail  ITAIL GND GND sg13_lv_nmos w=660u l=0.5u ng=66 as=112.2p ad=112.2p ps=704.9u pd=704.9u  $ 6 mA at 0.25 V drain
XCT ITAIL GND cap_cmim w=20u l=20u                                                                 $ 0.6 pF gate bypass

* ---------------------------------------------------------------------------
* Cascode and loads
* ---------------------------------------------------------------------------
XQCP1 op VB_CAS cp GND npn13G2 Nx=2            $ two Nx2 at 1.5 mA: 0.75 mA per Nx
XQCP2 op VB_CAS cp GND npn13G2 Nx=2
XQCN1 on VB_CAS cn GND npn13G2 Nx=2
XQCN2 on VB_CAS cn GND npn13G2 Nx=2
XRLP VCC op GND rppd w=4u l=3.15u b=0          $ 220 ohm: 0.66 V drop, output near 2.64 V
XRLN VCC on GND rppd w=4u l=3.15u b=0

* ---------------------------------------------------------------------------
* Output coupling
* ---------------------------------------------------------------------------
XCOP op OUT_P cap_cmim w=18u l=18u             $ 0.5 pF into the filter
XCON on OUT_N cap_cmim w=18u l=18u

.ends hq_buf
