* ---------------------------------------------------------------------------
* hq_bias.sp    reference mirror, tail currents and bias levels
* ---------------------------------------------------------------------------

* VDD_LV is not used inside the cell.
.subckt hq_bias IREF IREF_S ITAIL_BUF ITAIL_A ITAIL_B IDAC_AI IDAC_AQ IDAC_BI
+ IDAC_BQ VB_IN VB_BUF VB_CAS VREF_D VCASN VCC VDD_LV GND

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

* beta helper, collector through 60 k: Vce near 1.1 V
Xqhelp  chelp IREF_S base GND npn13G2 Nx=1
Xrhelp  VCC chelp GND rppd w=0.5u l=115u b=0
* 50 k: 20 uA keeps the helper fast
Xrbleed base GND GND rppd w=0.5u l=96u b=0
* 0.6 pF: dominant pole of the helper loop
Xccomp  IREF GND cap_cmim w=20u l=20u

* 100 uA into the PMOS reference
Xqo1    co1 base eo1 GND npn13G2 Nx=1
* 2 k, as the reference
Xro1    eo1 GND GND rppd w=2u l=15.4u b=0
* 5 k: Vce under 1.5 V at high VCC
Xrco1   pref co1 GND rppd w=1u l=19.2u b=0

* ---------------------------------------------------------------------------
* PMOS mirror, 100 uA a unit
* ---------------------------------------------------------------------------

* unit, l 1u keeps the gate line fast at power-up
Xpref   pref      pref VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* tail and DAC outputs
Xptbuf  ITAIL_BUF pref VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xpta    ITAIL_A   pref VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xptb    ITAIL_B   pref VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xpdai   IDAC_AI   pref VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xpdaq   IDAC_AQ   pref VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xpdbi   IDAC_BI   pref VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xpdbq   IDAC_BQ   pref VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* internal: NMOS bias 100 uA, VCASN 400 uA, replica 750 uA
Xpnb    nbias     pref VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xpcasn  VCASN     pref VCC VCC sg13_hv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
Xprep   xrep      pref VCC VCC sg13_hv_pmos w=75u l=1u ng=3 as=25.5p ad=25.5p ps=153.4u pd=153.4u

* ---------------------------------------------------------------------------
* NMOS sinks, 10 uA per um of width
* ---------------------------------------------------------------------------

* 100 uA unit
Xnref   nbias  nbias GND GND sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 50 uA: reference resistor
Xnr     rref   nbias GND GND sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 50 uA: sense chain
Xns     sbot   nbias GND GND sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 100 uA: error amplifier tail
Xnt     tail   nbias GND GND sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 50 uA: under the VB_IN follower
Xnbin   VB_IN  nbias GND GND sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 60 uA: under the VB_CAS follower
Xncas   VB_CAS nbias GND GND sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* ---------------------------------------------------------------------------
* VB_IN, replica of one input-pair device
* ---------------------------------------------------------------------------

* 1 k: replica Vce near the pair's 1.1 V, so self-heating matches
Xrcrep  xrep crep GND rppd w=2u l=7.7u b=0
* Nx 1 at 0.75 mA, as each pair instance
Xqrep   crep VB_IN erep GND npn13G2 Nx=1
* 400 ohm: 0.30 V for the tail and degeneration
Xrerep  erep GND GND rppd w=4u l=6.15u b=0
* follower, near 0.8 V Vgs at 150 uA
Xmfol   VCC xrep VB_IN GND sg13_hv_nmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u

* 2 x 5 pF: dominant pole of the replica loop. Half of it returns to VCC so
* that the follower gate starts near its working level at power-up.
Xcrep1  xrep VCC cap_cmim w=57u l=57u
Xcrep2  xrep GND cap_cmim w=57u l=57u
* 5 pF bypass
Xcbin   VB_IN GND cap_cmim w=57u l=57u

* 200 ohm: buffer bases kept off the tap node, 6 mV at 30 uA
Xrbuf   VB_IN VB_BUF GND rppd w=2u l=1.54u b=0
* 2 pF bypass
Xcbbuf  VB_BUF GND cap_cmim w=36u l=36u

* ---------------------------------------------------------------------------
* VREF_D regulator
* ---------------------------------------------------------------------------

* The loop holds VREF_D - 1.7 Vbe at VCC - 1.42 V, so d = VCC - VREF_D
* rises about 1.9 mV/K. When cold the target falls below zero and the pass
* device is driven fully on.

* reference, 28.9 k at 50 uA
Xrr     VCC rref GND rppd w=1u l=111u b=0

* sense chain: two diodes at 30 uA, divider at 20 uA taps 0.85 of 2 Vbe
Xqd1    VREF_D VREF_D nd1 GND npn13G2 Nx=1
Xqd2    nd1 nd1 sbot GND npn13G2 Nx=1
* 4.2 k: VB_CAS tap
Xrt1    VREF_D tcas GND rppd w=1u l=16u b=0
* 60.8 k
Xrt2    tcas sense GND rppd w=1u l=234u b=0
* 11.5 k
Xrbot   sense sbot GND rppd w=1u l=44u b=0
* 0.3 pF: cancels the divider pole
Xcff    tcas sense cap_cmim w=14u l=14u

* error amplifier, 100 uA tail
Xma     da   sense tail GND sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
Xmb     gate rref  tail GND sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
Xpa     da   da    VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xpb     gate da    VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* pass device: 4 mA at about 25 mV when cold
Xppass  VREF_D gate VCC VCC sg13_hv_pmos w=1000u l=0.45u ng=100 as=340p ad=340p ps=2068u pd=2068u
* 0.9 pF Miller: holds the unity-gain frequency as the pass device changes region
Xcmill  gate VREF_D cap_cmim w=25u l=25u

* 2 x 5 pF bypass. It returns to ground because a return to VCC lets the
* load pull VREF_D down while the gate still follows VCC at power-up.
Xcbd1   VREF_D GND cap_cmim w=57u l=57u
Xcbd2   VREF_D GND cap_cmim w=57u l=57u

* ---------------------------------------------------------------------------
* VB_CAS follower
* ---------------------------------------------------------------------------

* Nx 2 at 60 uA, the density of the sense diodes
Xqcas   VCC tcas VB_CAS GND npn13G2 Nx=2
* 2 pF to VCC
Xccas   VB_CAS VCC cap_cmim w=36u l=36u

* ---------------------------------------------------------------------------
* VCASN
* ---------------------------------------------------------------------------

* Vgs near 0.8 V at 400 uA. The line carries about 12 pF of cascode gates in
* four DACs, so its source must stay near 1 kohm to settle in tens of ns.
Xncasn  VCASN VCASN scasn GND sg13_hv_nmos w=160u l=0.5u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u
* 750 ohm: 0.3 V left for the switches under the cascodes
Xrcasn  scasn GND GND rppd w=8u l=23u b=0

.ends hq_bias
