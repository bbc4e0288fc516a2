* ---------------------------------------------------------------------------
* hq_core.sp    two-stage polyphase filter and eight input pairs
* ---------------------------------------------------------------------------
* The four outputs IP, QP, IN, QN are the shunt-inductor taps; their DC level
* comes from the inductor centre taps. Each output drives one input-pair
* side of each beam, so every phase node sees two identical bases.

.subckt hq_core IN_P IN_N IP IN QP QN
+ AI_CP AI_CN AI_E AQ_CP AQ_CN AQ_E BI_CP BI_CN BI_E BQ_CP BQ_CN BQ_E GND

* ---------------------------------------------------------------------------
* Polyphase filter
* ---------------------------------------------------------------------------
* Inputs tied in pairs (0 and 90 to IN_P, 180 and 270 to IN_N), so the first
* stage passes equal amplitudes and the second squares up the phase.

* stage 1, pole 25.5 GHz: 200 ohm, 31.2 fF
XR10 IN_P s0   GND rppd w=1u l=0.5u b=0  $ 200 ohm: buffer gain against filter bandwidth
XC10 s0   IN_N cap_cmim w=4.5u l=4.5u  $ 31.2 fF for the 25.5 GHz pole
XR11 IN_P s90  GND rppd w=1u l=0.5u b=0
XC11 s90  IN_P cap_cmim w=4.5u l=4.5u
XR12 IN_N s180 GND rppd w=1u l=0.5u b=0
XC12 s180 IN_P cap_cmim w=4.5u l=4.5u
XR13 IN_N s270 GND rppd w=1u l=0.5u b=0
XC13 s270 IN_N cap_cmim w=4.5u l=4.5u

* stage 2, pole 42.5 GHz: 200 ohm, 18.7 fF
XR20 s0   IP   GND rppd w=1u l=0.5u b=0  $ same impedance as stage 1
XC20 IP   s270 cap_cmim w=3.5u l=3.5u  $ 18.7 fF for the 42.5 GHz pole
XR21 s90  QP   GND rppd w=1u l=0.5u b=0
XC21 QP   s0   cap_cmim w=3.5u l=3.5u
XR22 s180 IN   GND rppd w=1u l=0.5u b=0
XC22 IN   s90  cap_cmim w=3.5u l=3.5u
XR23 s270 QN   GND rppd w=1u l=0.5u b=0
XC23 QN   s180 cap_cmim w=3.5u l=3.5u

* ---------------------------------------------------------------------------
* Input pairs
* ---------------------------------------------------------------------------
* Each side is four separate Nx1 instances at 0.75 mA, each with its own
* 22 ohm ballast to the tail node, so the bases that load the filter average
* four independent area draws. Never merge them into an m copy.

* A beam, I cell
XQaip1 AI_CP  IP  eaip1   GND npn13G2 Nx=1  $ Nx1 at 0.75 mA: fT 285 GHz
XRaip1 eaip1   AI_E   GND rppd w=9.2u l=0.5u b=0  $ 22 ohm: 5.4 ohm a side, gain before linearity; l at the kit's least
XQaip2 AI_CP  IP  eaip2   GND npn13G2 Nx=1
XRaip2 eaip2   AI_E   GND rppd w=9.2u l=0.5u b=0
XQaip3 AI_CP  IP  eaip3   GND npn13G2 Nx=1
XRaip3 eaip3   AI_E   GND rppd w=9.2u l=0.5u b=0
XQaip4 AI_CP  IP  eaip4   GND npn13G2 Nx=1
XRaip4 eaip4   AI_E   GND rppd w=9.2u l=0.5u b=0
XQain1 AI_CN  IN  eain1   GND npn13G2 Nx=1
XRain1 eain1   AI_E   GND rppd w=9.2u l=0.5u b=0
XQain2 AI_CN  IN  eain2   GND npn13G2 Nx=1
XRain2 eain2   AI_E   GND rppd w=9.2u l=0.5u b=0
XQain3 AI_CN  IN  eain3   GND npn13G2 Nx=1
XRain3 eain3   AI_E   GND rppd w=9.2u l=0.5u b=0
XQain4 AI_CN  IN  eain4   GND npn13G2 Nx=1
XRain4 eain4   AI_E   GND rppd w=9.2u l=0.5u b=0

* A beam, Q cell
XQaqp1 AQ_CP  QP  eaqp1   GND npn13G2 Nx=1
XRaqp1 eaqp1   AQ_E   GND rppd w=9.2u l=0.5u b=0
XQaqp2 AQ_CP  QP  eaqp2   GND npn13G2 Nx=1
XRaqp2 eaqp2   AQ_E   GND rppd w=9.2u l=0.5u b=0
XQaqp3 AQ_CP  QP  eaqp3   GND npn13G2 Nx=1
XRaqp3 eaqp3   AQ_E   GND rppd w=9.2u l=0.5u b=0
XQaqp4 AQ_CP  QP  eaqp4   GND npn13G2 Nx=1
XRaqp4 eaqp4   AQ_E   GND rppd w=9.2u l=0.5u b=0
XQaqn1 AQ_CN  QN  eaqn1   GND npn13G2 Nx=1
XRaqn1 eaqn1   AQ_E   GND rppd w=9.2u l=0.5u b=0
XQaqn2 AQ_CN  QN  eaqn2   GND npn13G2 Nx=1
XRaqn2 eaqn2   AQ_E   GND rppd w=9.2u l=0.5u b=0
XQaqn3 AQ_CN  QN  eaqn3   GND npn13G2 Nx=1
XRaqn3 eaqn3   AQ_E   GND rppd w=9.2u l=0.5u b=0
XQaqn4 AQ_CN  QN  eaqn4   GND npn13G2 Nx=1
XRaqn4 eaqn4   AQ_E   GND rppd w=9.2u l=0.5u b=0

* B beam, I cell
XQbip1 BI_CP  IP  ebip1   GND npn13G2 Nx=1
XRbip1 ebip1   BI_E   GND rppd w=9.2u l=0.5u b=0
XQbip2 BI_CP  IP  ebip2   GND npn13G2 Nx=1
XRbip2 ebip2   BI_E   GND rppd w=9.2u l=0.5u b=0
XQbip3 BI_CP  IP  ebip3   GND npn13G2 Nx=1
XRbip3 ebip3   BI_E   GND rppd w=9.2u l=0.5u b=0
XQbip4 BI_CP  IP  ebip4   GND npn13G2 Nx=1
XRbip4 ebip4   BI_E   GND rppd w=9.2u l=0.5u b=0
XQbin1 BI_CN  IN  ebin1   GND npn13G2 Nx=1
XRbin1 ebin1   BI_E   GND rppd w=9.2u l=0.5u b=0
XQbin2 BI_CN  IN  ebin2   GND npn13G2 Nx=1
XRbin2 ebin2   BI_E   GND rppd w=9.2u l=0.5u b=0
XQbin3 BI_CN  IN  ebin3   GND npn13G2 Nx=1
XRbin3 ebin3   BI_E   GND rppd w=9.2u l=0.5u b=0
XQbin4 BI_CN  IN  ebin4   GND npn13G2 Nx=1
XRbin4 ebin4   BI_E   GND rppd w=9.2u l=0.5u b=0

* B beam, Q cell
XQbqp1 BQ_CP  QP  ebqp1   GND npn13G2 Nx=1
XRbqp1 ebqp1   BQ_E   GND rppd w=9.2u l=0.5u b=0
XQbqp2 BQ_CP  QP  ebqp2   GND npn13G2 Nx=1
XRbqp2 ebqp2   BQ_E   GND rppd w=9.2u l=0.5u b=0
XQbqp3 BQ_CP  QP  ebqp3   GND npn13G2 Nx=1
XRbqp3 ebqp3   BQ_E   GND rppd w=9.2u l=0.5u b=0
XQbqp4 BQ_CP  QP  ebqp4   GND npn13G2 Nx=1
XRbqp4 ebqp4   BQ_E   GND rppd w=9.2u l=0.5u b=0
XQbqn1 BQ_CN  QN  ebqn1   GND npn13G2 Nx=1
XRbqn1 ebqn1   BQ_E   GND rppd w=9.2u l=0.5u b=0
XQbqn2 BQ_CN  QN  ebqn2   GND npn13G2 Nx=1
XRbqn2 ebqn2   BQ_E   GND rppd w=9.2u l=0.5u b=0
XQbqn3 BQ_CN  QN  ebqn3   GND npn13G2 Nx=1
XRbqn3 ebqn3   BQ_E   GND rppd w=9.2u l=0.5u b=0
XQbqn4 BQ_CN  QN  ebqn4   GND npn13G2 Nx=1
XRbqn4 ebqn4   BQ_E   GND rppd w=9.2u l=0.5u b=0

.ends hq_core
