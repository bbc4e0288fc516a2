* ---------------------------------------------------------------------------
* hq_bias.sp    reference mirror, tail currents and bias levels
* ---------------------------------------------------------------------------

* VDD_LV is not used inside the cell. Each feedback loop passes through a
* pair of ports (IREF and IREF_S, EA_OUT and PASS_G, REP_C and FOL_G) that
* the top cell joins, so the loop bench can break it with the channel's
* loads in place.
.subckt hq_bias IREF IREF_S EA_OUT PASS_G REP_C FOL_G ITAIL_BUF ITAIL_A ITAIL_B
+ IDAC_AI IDAC_AQ IDAC_BI IDAC_BQ VB_IN VB_BUF VB_CAS VB_CB VREF_D VCASN VCC
+ VDD_LV GND

* ---------------------------------------------------------------------------
* Input mirror with beta helper
* ---------------------------------------------------------------------------

* IREF sits two Vbe above the reference emitter. The NMOS diode holds the
* reference collector about one Vbe above its base, also while IREF rises.
Xncol   IREF IREF cref GND sg13_hv_nmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
* 100 uA reference
Xqref   cref base eref GND npn13G2 Nx=1
* 2 k: 0.2 V swamps the area mismatch
Xrref   eref GND GND rppd w=2u l=15.4u b=0

* beta helper, its collector held near the stack top by a cascode
Xqhelp  chelp IREF_S base GND npn13G2 Nx=1
Xchelp  VCC   vtop   chelp GND sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 50 k: 20 uA keeps the helper fast
Xrbleed base GND GND rppd w=0.5u l=96u b=0
* 0.2 pF: dominant pole of the helper loop
Xccomp  IREF GND cap_cmim w=11u l=11u

* 100 uA into the constant PMOS reference
Xqo1    co1 base eo1 GND npn13G2 Nx=1
* 2 k, as the reference
Xro1    eo1 GND GND rppd w=2u l=15.4u b=0
* cascode from IREF: collector one Vbe above the base, from the first ns
Xco1    pref IREF_S co1 GND sg13_hv_nmos w=80u l=0.5u ng=8 as=27.2p ad=27.2p ps=165.4u pd=165.4u

* ---------------------------------------------------------------------------
* Constant PMOS mirror, 100 uA a unit
* ---------------------------------------------------------------------------

* unit, l 1u keeps the gate line fast at power-up
Xpref   pref      pref VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* 200 uA into the summing node, 100 uA for the Vbe stack
Xpsum   nsum      pref VCC VCC sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
Xpstk   vtop      pref VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* constant NMOS bias
Xpnb    nbias     pref VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* VCASN, 400 uA
Xpcasn  VCASN     pref VCC VCC sg13_hv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u

* ---------------------------------------------------------------------------
* Tail reference, 2 Iref - Vbe/R
* ---------------------------------------------------------------------------

* The Vbe/R share falls about 0.25 %/K, so the difference rises about as
* fast as absolute temperature. It also rises with the rppd sheet value,
* which gives the slow corners more current.

* two stacked diodes at 100 uA: Vbe and 2 Vbe. The NMOS diode on top gives
* the cascode gates a line one Vgs above the stack.
Xnstk   vtop vtop vstk GND sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
Xqs1    vstk vstk vs1 GND npn13G2 Nx=1
Xqs2    vs1  vs1  GND GND npn13G2 Nx=1
* follower, emitter at one Vbe
Xqv     nsum vstk ev  GND npn13G2 Nx=1
* 8 k: Vbe/R near 100 uA
Xrv     ev   GND GND rppd w=1u l=30u b=0

* summing diode, lifted by its source resistor so that Xqv stays out of
* saturation at -40 C
Xnsum   nsum  nsum ssum GND sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 6 k: 0.6 V lift
Xrsum   ssum  GND GND rppd w=1u l=23u b=0
Xnsumo  ptat  nsum sso  GND sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xrsumo  sso   GND GND rppd w=1u l=23u b=0

* ---------------------------------------------------------------------------
* Tail PMOS mirror, 100 uA a unit at 27 C
* ---------------------------------------------------------------------------

Xpptat  ptat      ptat VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* modulator tails and DACs
Xpta    ITAIL_A   ptat VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xptb    ITAIL_B   ptat VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xpdai   IDAC_AI   ptat VCC VCC sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
Xpdaq   IDAC_AQ   ptat VCC VCC sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
Xpdbi   IDAC_BI   ptat VCC VCC sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
Xpdbq   IDAC_BQ   ptat VCC VCC sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u

* 200 uA input-pair replica, 100 uA tail-following NMOS bias
Xprep   REP_C     ptat VCC VCC sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
Xpnt    ntail     ptat VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ---------------------------------------------------------------------------
* NMOS sinks, 10 uA per um of width
* ---------------------------------------------------------------------------

* constant unit
Xnref   nbias  nbias GND GND sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 200 uA: error amplifier tail
Xnt     etail  nbias GND GND sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
* 100 uA under the VB_IN follower
Xnbin   VB_IN  nbias GND GND sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 150 uA under the VB_BUF follower, which also takes the 100 uA lift
Xnbb    vbb    nbias GND GND sg13_hv_nmos w=15u l=2u ng=2 as=5.1p ad=5.1p ps=31.36u pd=31.36u

* tail-following unit
Xnref2  ntail  ntail GND GND sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 400 uA: VB_CB drop, rising with temperature
Xncb    VB_CB  ntail GND GND sg13_hv_nmos w=40u l=2u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u

* ---------------------------------------------------------------------------
* VB_IN, replica of one input-pair device
* ---------------------------------------------------------------------------

* The replica runs at 200 uA, about a quarter of a pair device's 0.75 mA.
* Its emitter resistor adds back the Vt ln(4) that the lower density takes
* off Vbe, so VB_INR lands where a pair device's emitter sits 0.26 V up.
Xnrep   REP_C REP_C crep GND sg13_hv_nmos w=50u l=0.5u ng=5 as=17p ad=17p ps=103.4u pd=103.4u
Xqrep   crep VB_INR erep GND npn13G2 Nx=1
* 1.47 k: 0.29 V at 200 uA
Xrerep  erep GND GND rppd w=1u l=5.6u b=0
* 0.5 pF: dominant pole of the replica loop
Xcrep   REP_C GND cap_cmim w=18u l=18u

* light follower: VB_INR feeds only the replica base and the VREF_D sense
Xmfol   VCC FOL_G VB_INR GND sg13_hv_nmos w=15u l=0.5u ng=2 as=5.1p ad=5.1p ps=31.36u pd=31.36u
Xnfol   VB_INR nbias GND GND sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* VB_IN follower at the same density. Its drain supply is switched off
* while HOLD is up, so VB_IN stays at ground until VREF_D is at its level.
Xpdrv   ddrv  hold  VCC VCC sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmdrv   ddrv  FOL_G VB_IN GND sg13_hv_nmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
* 5 pF bypass
Xcbin   VB_IN GND cap_cmim w=57u l=57u

* VB_BUF has a follower of its own at the same density, released by the
* timer alone, so the buffer starts and warms up before the modulators.
* 3.5 k lifts VB_BUF 0.35 V above it, so the buffer tail's drain sits near
* 0.5 V and the buffer stack splits VCC evenly while its current is small.
Xpbsw   dbb   holdb VCC VCC sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xmbb    dbb   FOL_G vbb GND sg13_hv_nmos w=15u l=0.5u ng=2 as=5.1p ad=5.1p ps=31.36u pd=31.36u
Xrbuf   VB_BUF vbb GND rppd w=2u l=26.8u b=0
* 0.5 pF bypass, so VB_BUF rises ahead of the buffer tail
Xcbbuf  VB_BUF GND cap_cmim w=18u l=18u

* ---------------------------------------------------------------------------
* VREF_D regulator
* ---------------------------------------------------------------------------

* VREF_D is held at VB_INR + Vbe + allowance, so the input pairs keep the
* allowance as Vce at every supply and temperature and the supply spread
* lands on the quads. The allowance is a current of Vbe/R plus
* Vt ln(16)/R in an rppd, so it is flat with temperature and free of the
* sheet spread.

* Sense chain: 0.75 V of the allowance, then a diode at the DAC loads' Vbe.
* The error amplifier compares its top against VB_INR plus the same diode and
* the allowance's last 0.1 V, so both inputs sit near 1.9 V and its tail
* keeps its current at slow_hot. The chain's foot, 0.1 V above VB_INR in
* regulation, serves the start-up comparator.
* 15 k: 0.75 V at 50 uA
Xrall   VREF_D sense GND rppd w=1u l=57.3u b=0
Xqsd    sense sense sfoot GND npn13G2 Nx=1
* 50 uA sink, mirrored from the flat current below
Xnsns   sfoot nflat GND GND sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* reference side: 50 uA of the flat current through 2 k and a diode into VB_INR
Xpri    rtop  pflat VCC VCC sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xrri    rtop  rmid GND rppd w=1u l=7.7u b=0
Xqri    rmid  rmid VB_INR GND npn13G2 Nx=1

* Both halves sink from a PMOS diode near VCC, because the Vbe/R device's
* base sits 2 Vbe up and would saturate on the sense node.
Xpflat  pflat pflat VCC VCC sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xpflo   nflat pflat VCC VCC sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xnflat  nflat nflat GND GND sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 100 uA lifts VB_BUF above its follower by a ratio of rppd, free of the
* sheet spread
Xpbb    VB_BUF    pflat VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Vt ln(8)/R cell for the buffer: 50 uA rising with absolute temperature
* and free of the sheet spread in any I x R drop, so the buffer keeps its gm
* when hot. The cascode from the stack holds their Vce near 1 V.
Xcc     pbuf  vstk cc GND sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xqc1    cc    vs1 ec GND npn13G2 Nx=1
Xqc2    cc    vs1 ec GND npn13G2 Nx=1
Xqc3    cc    vs1 ec GND npn13G2 Nx=1
Xqc4    cc    vs1 ec GND npn13G2 Nx=1
* 1.08 k
Xrc     ec    GND GND rppd w=1u l=4u b=0
Xppbuf  pbuf  pbuf VCC VCC sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* buffer tail, 100 uA, shorted until a few ns after HOLDB falls, so the
* tail ramps behind VB_BUF
Xptbuf  ITAIL_BUF pbuf VCC VCC sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmtoff  ITAIL_BUF hold2 GND GND sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 30 k and 0.1 pF
Xrhold  holdb hold2 GND rppd w=0.5u l=57.5u b=0
Xchold  hold2 VCC cap_cmim w=8u l=8u

* Vbe/R half, 25 uA, collector a Vgs below the stack top
Xqa     ca    vstk ea GND npn13G2 Nx=1
Xca     pflat vtop ca GND sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 32 k
Xra     ea    GND GND rppd w=1u l=123u b=0

* Vt ln(16)/R half, 25 uA: four devices at a quarter of the stack's
* current, under a cascode from the stack
Xcb     pflat vstk cb GND sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xqb1    cb    vs1 eb GND npn13G2 Nx=1
Xqb2    cb    vs1 eb GND npn13G2 Nx=1
Xqb3    cb    vs1 eb GND npn13G2 Nx=1
Xqb4    cb    vs1 eb GND npn13G2 Nx=1
* 2.9 k
Xrb     eb    GND GND rppd w=1u l=11u b=0

* error amplifier, 200 uA tail
Xma     da   sense etail GND sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
Xmb     EA_OUT rtop etail GND sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
Xpa     da   da    VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xpb     EA_OUT da    VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* pass device: 4.5 mA with 0.1 V across it at slow_cold
Xppass  VREF_D PASS_G VCC VCC sg13_hv_pmos w=1000u l=0.45u ng=100 as=340p ad=340p ps=2068u pd=2068u
* 3.8 pF Miller: sets the dominant pole, 45 degrees or more at every corner
Xcmill  PASS_G VREF_D cap_cmim w=51u l=51u

* 2 x 5 pF bypass to ground
Xcbd1   VREF_D GND cap_cmim w=57u l=57u
Xcbd2   VREF_D GND cap_cmim w=57u l=57u

* ---------------------------------------------------------------------------
* Start-up order
* ---------------------------------------------------------------------------

* HOLDB keeps VB_BUF and the buffer tail at ground until the timer has run
* out, which gives the replica loop time to set VB_INR. HOLD keeps VB_IN at
* ground until, in addition, the comparator finds VREF_D within 0.1 V of its
* level. Both start at VCC through their capacitors. The pairs then turn on
* under a settled VREF_D, VB_CB and VB_CAS, and the buffer tail ramps
* behind VB_BUF.

* 10 uA pull-up
Xpholdb holdb pref VCC VCC sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xchldb  holdb VCC cap_cmim w=12u l=12u
Xmtimb  holdb timer GND GND sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 10 uA pull-up
Xphold  hold  pref VCC VCC sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xchld   hold  VCC cap_cmim w=12u l=12u
Xmtim   hold  timer hsrc GND sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmok    hsrc  ok    GND  GND sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* timer: 10 uA into 0.15 pF crosses the NMOS threshold about 10 ns after the
* reference mirror starts
Xptim   timer pref VCC VCC sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xctim   timer GND cap_cmim w=10u l=10u

* HOLD latch. Once the timer and the comparator have pulled HOLD below the
* inverter's threshold, the keeper holds it at ground, so the operating point
* finds HOLD driven by a logic stage rather than by a 10 uA pull-up against
* the comparator. HLAT starts at ground through its capacitor.
Xplat   hlat  hold VCC VCC sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnlat   hlat  hold GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 40 fF
Xclat   hlat  GND cap_cmim w=5u l=5u
* Keeper, 1 x 8 um: it holds HOLD against the pull-up's 10 uA at full supply,
* but gives way to the pull-up, which is then switched fully on, when VCC
* dips to 1.2 V, so a dip re-arms HOLD as it did before the latch.
Xmlat   hold  hlat GND GND sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* While HOLD is up the error amplifier's tail gets 100 uA more, so it slews
* the pass gate half as fast again.
Xmbst   etail hold bsrc GND sg13_hv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xnbst   bsrc  nbias GND GND sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* comparator, PMOS input so it works from 0 V: OK rises once the chain's
* foot is above VB_INR, that is once VREF_D is within 0.1 V of its level.
* In regulation the foot sits 0.1 V above VB_INR.
Xpct    ctail pref VCC VCC sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xpca    cda   sfoot  ctail VCC sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xpcb    ok    VB_INR ctail VCC sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xnca    cda   cda   GND GND sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xncb2   ok    cda   GND GND sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------------------
* VB_CAS and VB_CB, below VCC
* ---------------------------------------------------------------------------

* VB_CAS: 4.5 k from VCC carries 144 uA of the flat current, a fixed
* 0.65 V, and a copy of the buffer tail at 44 uA for 0.2 V more at full
* current. While the tail is small the buffer's load drops nothing, and the
* fixed part alone splits VCC between the cascode and the pair. The drop
* grows with the tail as the load drop does.
Xrcas   VCC   VB_CAS GND rppd w=1u l=17.1u b=0
Xncas   VB_CAS nflat GND GND sg13_hv_nmos w=14.4u l=2u ng=4 as=4.9p ad=4.9p ps=30.16u pd=30.16u
Xcib    VB_CAS nbias nib  GND sg13_hv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xnib    nib   ITAIL_BUF GND GND sg13_lv_nmos w=4.4u l=0.5u ng=1 as=1.5p ad=1.5p ps=9.48u pd=9.48u
* 1 pF to VCC
Xccas   VB_CAS VCC cap_cmim w=25u l=25u

* VB_CB: 400 uA rising with temperature in 550 ohm, 0.22 V at 27 C, keeps
* the combiners' base-collector junctions off at the output swing when hot
Xrcb    VCC   VB_CB GND rppd w=4u l=8.2u b=0
* 5 pF to VCC
Xccb    VB_CB VCC cap_cmim w=57u l=57u

* ---------------------------------------------------------------------------
* VCASN
* ---------------------------------------------------------------------------

* Vgs near 0.8 V at 400 uA. The line carries about 12 pF of cascode gates in
* four DACs, so its source must stay near 1 kohm to settle in tens of ns.
Xncasn  VCASN VCASN scasn GND sg13_hv_nmos w=160u l=0.5u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u
* 750 ohm: 0.3 V left for the switches under the cascodes
Xrcasn  scasn GND GND rppd w=8u l=23u b=0

.ends hq_bias
