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

* IREF sits two Vbe above the reference emitter, which is 1.75 V when cold.
* The series resistor takes 0.5 V of it off the reference transistor.
* 5 k: Vce near 1.0 V
Xrcol   IREF cref GND rppd w=1u l=19.2u b=0
* 100 uA reference
Xqref   cref base eref GND npn13G2 Nx=1
* 2 k: 0.2 V swamps the area mismatch
Xrref   eref GND GND rppd w=2u l=15.4u b=0

* beta helper. Its collector hangs from a PMOS diode about 1.4 V below VCC,
* which keeps its base-collector junction off when cold and its Vce low when
* the supply is high.
Xqhelp  chelp IREF_S base GND npn13G2 Nx=1
Xphelp  chelp chelp VCC VCC sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 50 k: 20 uA keeps the helper fast
Xrbleed base GND GND rppd w=0.5u l=96u b=0
* 0.6 pF: dominant pole of the helper loop
Xccomp  IREF GND cap_cmim w=20u l=20u

* 100 uA into the constant PMOS reference
Xqo1    co1 base eo1 GND npn13G2 Nx=1
* 2 k, as the reference
Xro1    eo1 GND GND rppd w=2u l=15.4u b=0
* 7 k: Vce under 1.3 V at high VCC
Xrco1   pref co1 GND rppd w=1u l=27u b=0

* ---------------------------------------------------------------------------
* Constant PMOS mirror, 100 uA a unit
* ---------------------------------------------------------------------------

* unit, l 1u keeps the gate line fast at power-up
Xpref   pref      pref VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* 200 uA into the summing node, 100 uA for the Vbe stack
Xpsum   nsum      pref VCC VCC sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
Xpstk   vstk      pref VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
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

* two stacked diodes at 100 uA: Vbe and 2 Vbe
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
Xpdai   IDAC_AI   ptat VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xpdaq   IDAC_AQ   ptat VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xpdbi   IDAC_BI   ptat VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xpdbq   IDAC_BQ   ptat VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* 750 uA input-pair replica, 100 uA tail-following NMOS bias
Xprep   REP_C     ptat VCC VCC sg13_hv_pmos w=75u l=1u ng=3 as=25.5p ad=25.5p ps=153.4u pd=153.4u
Xpnt    ntail     ptat VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ---------------------------------------------------------------------------
* NMOS sinks, 10 uA per um of width
* ---------------------------------------------------------------------------

* constant unit
Xnref   nbias  nbias GND GND sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 100 uA: error amplifier tail
Xnt     etail  nbias GND GND sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 150 uA under the VB_IN follower, which also takes the 50 uA from VB_BUF
Xnbin   VB_IN  nbias GND GND sg13_hv_nmos w=15u l=2u ng=2 as=5.1p ad=5.1p ps=31.36u pd=31.36u

* tail-following unit
Xnref2  ntail  ntail GND GND sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 400 uA: VB_CB drop, rising with temperature
Xncb    VB_CB  ntail GND GND sg13_hv_nmos w=40u l=2u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u

* ---------------------------------------------------------------------------
* VB_IN, replica of one input-pair device
* ---------------------------------------------------------------------------

* 1 k: replica Vce near the pair's
Xrcrep  REP_C crep GND rppd w=2u l=7.7u b=0
* Nx 1 at 0.75 mA, as each pair instance
Xqrep   crep VB_IN erep GND npn13G2 Nx=1
* 350 ohm: 0.26 V for the tail and degeneration
Xrerep  erep GND GND rppd w=4u l=5.35u b=0
* follower, near 0.8 V Vgs at 150 uA
Xmfol   VCC FOL_G VB_IN GND sg13_hv_nmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u

* 2 x 5 pF: dominant pole of the replica loop. Half of it returns to VCC so
* that the follower gate starts near its working level at power-up.
Xcrep1  REP_C VCC cap_cmim w=57u l=57u
Xcrep2  REP_C GND cap_cmim w=57u l=57u
* 5 pF bypass
Xcbin   VB_IN GND cap_cmim w=57u l=57u

* 4 k: VB_BUF 0.2 V above VB_IN, for the buffer tail's drain
Xrbuf   VB_BUF VB_IN GND rppd w=1u l=15.3u b=0
* 2 pF bypass
Xcbbuf  VB_BUF GND cap_cmim w=36u l=36u

* ---------------------------------------------------------------------------
* VREF_D regulator
* ---------------------------------------------------------------------------

* VREF_D is held at VB_IN + Vbe + allowance, so the input pairs keep the
* allowance as Vce at every supply and temperature and the supply spread
* lands on the quads. The allowance is a current of Vbe/R plus
* Vt ln(16)/R in an rppd, so it is flat with temperature and free of the
* sheet spread.

* sense chain: diode at the DAC loads' Vbe, then the allowance
Xqsd    VREF_D VREF_D sd1 GND npn13G2 Nx=1
* 17 k: 0.85 V allowance at 50 uA
Xrall   sd1   sense GND rppd w=1u l=65u b=0
* 50 uA sink, mirrored from the flat current below
Xnsns   sense nflat GND GND sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Both halves sink from a PMOS diode near VCC, because the Vbe/R device's
* base sits 2 Vbe up and would saturate on the sense node.
Xpflat  pflat pflat VCC VCC sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xpflo   nflat pflat VCC VCC sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xnflat  nflat nflat GND GND sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 50 uA lifts VB_BUF above VB_IN by a ratio of rppd, free of the sheet spread
Xpbb    VB_BUF    pflat VCC VCC sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Vt ln(8)/R cell for the buffer: 50 uA rising with absolute temperature
* and free of the sheet spread in any I x R drop, so the buffer's load drop
* and VB_CAS's drop track each other and keep the buffer's gm when hot.
* 15 k holds their Vce near 1.1 V
Xrcc    pbuf  cc GND rppd w=1u l=57u b=0
Xqc1    cc    vs1 ec GND npn13G2 Nx=1
Xqc2    cc    vs1 ec GND npn13G2 Nx=1
Xqc3    cc    vs1 ec GND npn13G2 Nx=1
Xqc4    cc    vs1 ec GND npn13G2 Nx=1
* 1.08 k
Xrc     ec    GND GND rppd w=1u l=4u b=0
Xppbuf  pbuf  pbuf VCC VCC sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* buffer tail, 100 uA
Xptbuf  ITAIL_BUF pbuf VCC VCC sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 200 uA: VB_CAS drop
Xpnbuf  nbuf  pbuf VCC VCC sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xnbuf   nbuf  nbuf GND GND sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xncas   VB_CAS nbuf GND GND sg13_hv_nmos w=20u l=2u ng=4 as=6.8p ad=6.8p ps=41.36u pd=41.36u

* Vbe/R half, 25 uA
Xqa     pflat vstk ea GND npn13G2 Nx=1
* 32 k
Xra     ea    GND GND rppd w=1u l=123u b=0

* Vt ln(16)/R half, 25 uA: four devices at a quarter of the stack's
* current; 30 k holds their Vce near 1.1 V
Xrcb2   pflat cb GND rppd w=1u l=115u b=0
Xqb1    cb    vs1 eb GND npn13G2 Nx=1
Xqb2    cb    vs1 eb GND npn13G2 Nx=1
Xqb3    cb    vs1 eb GND npn13G2 Nx=1
Xqb4    cb    vs1 eb GND npn13G2 Nx=1
* 2.9 k
Xrb     eb    GND GND rppd w=1u l=11u b=0

* error amplifier, 100 uA tail
Xma     da   sense etail GND sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
Xmb     EA_OUT VB_IN etail GND sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
Xpa     da   da    VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xpb     EA_OUT da    VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* pass device: 4.5 mA with 0.1 V across it at slow_cold
Xppass  VREF_D PASS_G VCC VCC sg13_hv_pmos w=1000u l=0.45u ng=100 as=340p ad=340p ps=2068u pd=2068u
* 2.7 pF Miller: sets the dominant pole, 45 degrees or more at every corner
Xcmill  PASS_G VREF_D cap_cmim w=43u l=43u

* 2 x 5 pF bypass to ground
Xcbd1   VREF_D GND cap_cmim w=57u l=57u
Xcbd2   VREF_D GND cap_cmim w=57u l=57u

* ---------------------------------------------------------------------------
* VB_CAS and VB_CB, below VCC
* ---------------------------------------------------------------------------

* VB_CAS: 200 uA in 4.5 k, 0.9 V below VCC, so the buffer cascode's Vce
* is one Vbe plus the drop less the load's 0.66 V.
Xrcas   VCC   VB_CAS GND rppd w=1u l=17.1u b=0
* 2 pF to VCC
Xccas   VB_CAS VCC cap_cmim w=36u l=36u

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
