* ---------------------------------------------------------------------------
* hq_dac.sp    sign-magnitude current DAC with diode loads
* ---------------------------------------------------------------------------

.subckt hq_dac D4 D3 D2 D1 D0 VCTL_P VCTL_N VREF_D IDAC VCASN VDD_LV VCC GND

* ---------------------------------------------------------------------------
* Diode loads and RF bypass
* ---------------------------------------------------------------------------

* A larger current into VCTL_P lowers VCTL_P, so the quad device on VCTL_P
* carries the smaller share. The quad must be wired to match this sense.
Xdiode_p1  VREF_D VREF_D VCTL_P GND npn13G2 Nx=1    ; 0.25 mA at code 0, quad density
Xdiode_p2  VREF_D VREF_D VCTL_P GND npn13G2 Nx=1    ; 0.25 mA at code 0, quad density
Xdiode_n1  VREF_D VREF_D VCTL_N GND npn13G2 Nx=1    ; 0.25 mA at code 0, quad density
Xdiode_n2  VREF_D VREF_D VCTL_N GND npn13G2 Nx=1    ; 0.25 mA at code 0, quad density

Xbypass_p  VCTL_P GND cap_cmim w=45u l=45u          ; 3 pF, 2.2 ohm at 24 GHz
Xbypass_n  VCTL_N GND cap_cmim w=45u l=45u          ; 3 pF, 2.2 ohm at 24 GHz

* ---------------------------------------------------------------------------
* Reference mirror
* ---------------------------------------------------------------------------

* The diode sits under its own switch and cascode replicas, so its drain
* matches the output sources and the 16:5 unit ratio holds. A unit finger is
* 1 x 4 um at 6.25 uA.
Xref        ref_src    IDAC     GND        GND    sg13_lv_nmos w=32u  l=4u    ng=32 as=10.88p ad=10.88p ps=85.76u  pd=85.76u   ; 32 unit fingers, 200 uA
Xref_sw     ref_casc   VDD_LV   ref_src    GND    sg13_lv_nmos w=12.8u l=0.13u ng=8 as=4.35p  ad=4.35p  ps=31.04u  pd=31.04u   ; switch replica, 3.2 Iu
Xref_cas    IDAC       VCASN    ref_casc   GND    sg13_hv_nmos w=128u l=0.45u ng=32 as=43.52p ad=43.52p ps=277.76u pd=277.76u  ; cascode replica, 3.2 Iu

* ---------------------------------------------------------------------------
* Fixed unit currents
* ---------------------------------------------------------------------------

Xsrc_fix_p  src_fix_p  IDAC     GND        GND    sg13_lv_nmos w=5u   l=4u    ng=5  as=1.7p   ad=1.7p   ps=13.4u   pd=13.4u    ; 5 unit fingers, Iu
Xsw_fix_p   casc_fix_p VDD_LV   src_fix_p  GND    sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u    ; always on, matches the switches
Xcas_fix_p  VCTL_P     VCASN    casc_fix_p GND    sg13_hv_nmos w=20u  l=0.45u ng=4  as=6.8p   ad=6.8p   ps=42.72u  pd=42.72u   ; 20 um per Iu, source near 0.35 V

Xsrc_fix_n  src_fix_n  IDAC     GND        GND    sg13_lv_nmos w=5u   l=4u    ng=5  as=1.7p   ad=1.7p   ps=13.4u   pd=13.4u    ; 5 unit fingers, Iu
Xsw_fix_n   casc_fix_n VDD_LV   src_fix_n  GND    sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u    ; always on, matches the switches
Xcas_fix_n  VCTL_N     VCASN    casc_fix_n GND    sg13_hv_nmos w=20u  l=0.45u ng=4  as=6.8p   ad=6.8p   ps=42.72u  pd=42.72u   ; 20 um per Iu, source near 0.35 V

* ---------------------------------------------------------------------------
* Switched copies
* ---------------------------------------------------------------------------

* Every branch has its own hv cascode, so each source keeps the same drain
* voltage whichever side it feeds and the weight does not depend on ro.
* An off branch lets its switch drain float to about VCASN - 0.2 V, so VCASN
* must stay below about 1.4 V to keep the lv switches within 1.32 V.
* Copy a goes to P unless the bit and the sign are set. Copy b goes to P only
* when the bit is set and the sign is clear.

* bit 3, 250 uA a copy
Xsrc_a3     src_a3     IDAC     GND        GND    sg13_lv_nmos w=40u  l=4u    ng=40 as=13.6p  ad=13.6p  ps=107.2u  pd=107.2u   ; 40 unit fingers
Xsw_a3_p    casc_a3_p  sel_a3_p src_a3     GND    sg13_lv_nmos w=16u  l=0.13u ng=8  as=5.44p  ad=5.44p  ps=37.44u  pd=37.44u   ; 2 um per Iu, 25 mV drop
Xsw_a3_n    casc_a3_n  sel_a3_n src_a3     GND    sg13_lv_nmos w=16u  l=0.13u ng=8  as=5.44p  ad=5.44p  ps=37.44u  pd=37.44u   ; 2 um per Iu, 25 mV drop
Xcas_a3_p   VCTL_P     VCASN    casc_a3_p  GND    sg13_hv_nmos w=160u l=0.45u ng=32 as=54.4p  ad=54.4p  ps=341.76u pd=341.76u  ; 20 um per Iu, source near 0.35 V
Xcas_a3_n   VCTL_N     VCASN    casc_a3_n  GND    sg13_hv_nmos w=160u l=0.45u ng=32 as=54.4p  ad=54.4p  ps=341.76u pd=341.76u  ; 20 um per Iu, source near 0.35 V

Xsrc_b3     src_b3     IDAC     GND        GND    sg13_lv_nmos w=40u  l=4u    ng=40 as=13.6p  ad=13.6p  ps=107.2u  pd=107.2u   ; 40 unit fingers
Xsw_b3_p    casc_b3_p  sel_b3_p src_b3     GND    sg13_lv_nmos w=16u  l=0.13u ng=8  as=5.44p  ad=5.44p  ps=37.44u  pd=37.44u   ; 2 um per Iu, 25 mV drop
Xsw_b3_n    casc_b3_n  sel_b3_n src_b3     GND    sg13_lv_nmos w=16u  l=0.13u ng=8  as=5.44p  ad=5.44p  ps=37.44u  pd=37.44u   ; 2 um per Iu, 25 mV drop
Xcas_b3_p   VCTL_P     VCASN    casc_b3_p  GND    sg13_hv_nmos w=160u l=0.45u ng=32 as=54.4p  ad=54.4p  ps=341.76u pd=341.76u  ; 20 um per Iu, source near 0.35 V
Xcas_b3_n   VCTL_N     VCASN    casc_b3_n  GND    sg13_hv_nmos w=160u l=0.45u ng=32 as=54.4p  ad=54.4p  ps=341.76u pd=341.76u  ; 20 um per Iu, source near 0.35 V

* bit 2, 125 uA a copy
Xsrc_a2     src_a2     IDAC     GND        GND    sg13_lv_nmos w=20u  l=4u    ng=20 as=6.8p   ad=6.8p   ps=53.6u   pd=53.6u    ; 20 unit fingers
Xsw_a2_p    casc_a2_p  sel_a2_p src_a2     GND    sg13_lv_nmos w=8u   l=0.13u ng=4  as=2.72p  ad=2.72p  ps=18.72u  pd=18.72u   ; 2 um per Iu, 25 mV drop
Xsw_a2_n    casc_a2_n  sel_a2_n src_a2     GND    sg13_lv_nmos w=8u   l=0.13u ng=4  as=2.72p  ad=2.72p  ps=18.72u  pd=18.72u   ; 2 um per Iu, 25 mV drop
Xcas_a2_p   VCTL_P     VCASN    casc_a2_p  GND    sg13_hv_nmos w=80u  l=0.45u ng=16 as=27.2p  ad=27.2p  ps=170.88u pd=170.88u  ; 20 um per Iu, source near 0.35 V
Xcas_a2_n   VCTL_N     VCASN    casc_a2_n  GND    sg13_hv_nmos w=80u  l=0.45u ng=16 as=27.2p  ad=27.2p  ps=170.88u pd=170.88u  ; 20 um per Iu, source near 0.35 V

Xsrc_b2     src_b2     IDAC     GND        GND    sg13_lv_nmos w=20u  l=4u    ng=20 as=6.8p   ad=6.8p   ps=53.6u   pd=53.6u    ; 20 unit fingers
Xsw_b2_p    casc_b2_p  sel_b2_p src_b2     GND    sg13_lv_nmos w=8u   l=0.13u ng=4  as=2.72p  ad=2.72p  ps=18.72u  pd=18.72u   ; 2 um per Iu, 25 mV drop
Xsw_b2_n    casc_b2_n  sel_b2_n src_b2     GND    sg13_lv_nmos w=8u   l=0.13u ng=4  as=2.72p  ad=2.72p  ps=18.72u  pd=18.72u   ; 2 um per Iu, 25 mV drop
Xcas_b2_p   VCTL_P     VCASN    casc_b2_p  GND    sg13_hv_nmos w=80u  l=0.45u ng=16 as=27.2p  ad=27.2p  ps=170.88u pd=170.88u  ; 20 um per Iu, source near 0.35 V
Xcas_b2_n   VCTL_N     VCASN    casc_b2_n  GND    sg13_hv_nmos w=80u  l=0.45u ng=16 as=27.2p  ad=27.2p  ps=170.88u pd=170.88u  ; 20 um per Iu, source near 0.35 V

* bit 1, 62.5 uA a copy
Xsrc_a1     src_a1     IDAC     GND        GND    sg13_lv_nmos w=10u  l=4u    ng=10 as=3.4p   ad=3.4p   ps=26.8u   pd=26.8u    ; 10 unit fingers
Xsw_a1_p    casc_a1_p  sel_a1_p src_a1     GND    sg13_lv_nmos w=4u   l=0.13u ng=2  as=1.36p  ad=1.36p  ps=9.36u   pd=9.36u    ; 2 um per Iu, 25 mV drop
Xsw_a1_n    casc_a1_n  sel_a1_n src_a1     GND    sg13_lv_nmos w=4u   l=0.13u ng=2  as=1.36p  ad=1.36p  ps=9.36u   pd=9.36u    ; 2 um per Iu, 25 mV drop
Xcas_a1_p   VCTL_P     VCASN    casc_a1_p  GND    sg13_hv_nmos w=40u  l=0.45u ng=8  as=13.6p  ad=13.6p  ps=85.44u  pd=85.44u   ; 20 um per Iu, source near 0.35 V
Xcas_a1_n   VCTL_N     VCASN    casc_a1_n  GND    sg13_hv_nmos w=40u  l=0.45u ng=8  as=13.6p  ad=13.6p  ps=85.44u  pd=85.44u   ; 20 um per Iu, source near 0.35 V

Xsrc_b1     src_b1     IDAC     GND        GND    sg13_lv_nmos w=10u  l=4u    ng=10 as=3.4p   ad=3.4p   ps=26.8u   pd=26.8u    ; 10 unit fingers
Xsw_b1_p    casc_b1_p  sel_b1_p src_b1     GND    sg13_lv_nmos w=4u   l=0.13u ng=2  as=1.36p  ad=1.36p  ps=9.36u   pd=9.36u    ; 2 um per Iu, 25 mV drop
Xsw_b1_n    casc_b1_n  sel_b1_n src_b1     GND    sg13_lv_nmos w=4u   l=0.13u ng=2  as=1.36p  ad=1.36p  ps=9.36u   pd=9.36u    ; 2 um per Iu, 25 mV drop
Xcas_b1_p   VCTL_P     VCASN    casc_b1_p  GND    sg13_hv_nmos w=40u  l=0.45u ng=8  as=13.6p  ad=13.6p  ps=85.44u  pd=85.44u   ; 20 um per Iu, source near 0.35 V
Xcas_b1_n   VCTL_N     VCASN    casc_b1_n  GND    sg13_hv_nmos w=40u  l=0.45u ng=8  as=13.6p  ad=13.6p  ps=85.44u  pd=85.44u   ; 20 um per Iu, source near 0.35 V

* bit 0, 31.25 uA a copy
Xsrc_a0     src_a0     IDAC     GND        GND    sg13_lv_nmos w=5u   l=4u    ng=5  as=1.7p   ad=1.7p   ps=13.4u   pd=13.4u    ; 5 unit fingers
Xsw_a0_p    casc_a0_p  sel_a0_p src_a0     GND    sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u    ; 2 um per Iu, 25 mV drop
Xsw_a0_n    casc_a0_n  sel_a0_n src_a0     GND    sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u    ; 2 um per Iu, 25 mV drop
Xcas_a0_p   VCTL_P     VCASN    casc_a0_p  GND    sg13_hv_nmos w=20u  l=0.45u ng=4  as=6.8p   ad=6.8p   ps=42.72u  pd=42.72u   ; 20 um per Iu, source near 0.35 V
Xcas_a0_n   VCTL_N     VCASN    casc_a0_n  GND    sg13_hv_nmos w=20u  l=0.45u ng=4  as=6.8p   ad=6.8p   ps=42.72u  pd=42.72u   ; 20 um per Iu, source near 0.35 V

Xsrc_b0     src_b0     IDAC     GND        GND    sg13_lv_nmos w=5u   l=4u    ng=5  as=1.7p   ad=1.7p   ps=13.4u   pd=13.4u    ; 5 unit fingers
Xsw_b0_p    casc_b0_p  sel_b0_p src_b0     GND    sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u    ; 2 um per Iu, 25 mV drop
Xsw_b0_n    casc_b0_n  sel_b0_n src_b0     GND    sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u    ; 2 um per Iu, 25 mV drop
Xcas_b0_p   VCTL_P     VCASN    casc_b0_p  GND    sg13_hv_nmos w=20u  l=0.45u ng=4  as=6.8p   ad=6.8p   ps=42.72u  pd=42.72u   ; 20 um per Iu, source near 0.35 V
Xcas_b0_n   VCTL_N     VCASN    casc_b0_n  GND    sg13_hv_nmos w=20u  l=0.45u ng=4  as=6.8p   ad=6.8p   ps=42.72u  pd=42.72u   ; 20 um per Iu, source near 0.35 V

* ---------------------------------------------------------------------------
* Steering logic
* ---------------------------------------------------------------------------

* sign inverter
Xsign_p     sign_bar   D4       VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xsign_n     sign_bar   D4       GND        GND    sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u    ; minimum logic

* bit 3 selects
Xnand_a3_p1 sel_a3_p   D3       VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xnand_a3_p2 sel_a3_p   D4       VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xnand_a3_n1 sel_a3_p   D3       stack_a3   GND    sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; doubled for the series stack
Xnand_a3_n2 stack_a3   D4       GND        GND    sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; doubled for the series stack
Xinv_a3_p   sel_a3_n   sel_a3_p VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xinv_a3_n   sel_a3_n   sel_a3_p GND        GND    sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u    ; minimum logic
Xnand_b3_p1 sel_b3_n   D3       VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xnand_b3_p2 sel_b3_n   sign_bar VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xnand_b3_n1 sel_b3_n   D3       stack_b3   GND    sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; doubled for the series stack
Xnand_b3_n2 stack_b3   sign_bar GND        GND    sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; doubled for the series stack
Xinv_b3_p   sel_b3_p   sel_b3_n VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xinv_b3_n   sel_b3_p   sel_b3_n GND        GND    sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u    ; minimum logic

* bit 2 selects
Xnand_a2_p1 sel_a2_p   D2       VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xnand_a2_p2 sel_a2_p   D4       VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xnand_a2_n1 sel_a2_p   D2       stack_a2   GND    sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; doubled for the series stack
Xnand_a2_n2 stack_a2   D4       GND        GND    sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; doubled for the series stack
Xinv_a2_p   sel_a2_n   sel_a2_p VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xinv_a2_n   sel_a2_n   sel_a2_p GND        GND    sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u    ; minimum logic
Xnand_b2_p1 sel_b2_n   D2       VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xnand_b2_p2 sel_b2_n   sign_bar VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xnand_b2_n1 sel_b2_n   D2       stack_b2   GND    sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; doubled for the series stack
Xnand_b2_n2 stack_b2   sign_bar GND        GND    sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; doubled for the series stack
Xinv_b2_p   sel_b2_p   sel_b2_n VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xinv_b2_n   sel_b2_p   sel_b2_n GND        GND    sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u    ; minimum logic

* bit 1 selects
Xnand_a1_p1 sel_a1_p   D1       VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xnand_a1_p2 sel_a1_p   D4       VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xnand_a1_n1 sel_a1_p   D1       stack_a1   GND    sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; doubled for the series stack
Xnand_a1_n2 stack_a1   D4       GND        GND    sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; doubled for the series stack
Xinv_a1_p   sel_a1_n   sel_a1_p VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xinv_a1_n   sel_a1_n   sel_a1_p GND        GND    sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u    ; minimum logic
Xnand_b1_p1 sel_b1_n   D1       VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xnand_b1_p2 sel_b1_n   sign_bar VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xnand_b1_n1 sel_b1_n   D1       stack_b1   GND    sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; doubled for the series stack
Xnand_b1_n2 stack_b1   sign_bar GND        GND    sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; doubled for the series stack
Xinv_b1_p   sel_b1_p   sel_b1_n VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xinv_b1_n   sel_b1_p   sel_b1_n GND        GND    sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u    ; minimum logic

* bit 0 selects
Xnand_a0_p1 sel_a0_p   D0       VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xnand_a0_p2 sel_a0_p   D4       VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xnand_a0_n1 sel_a0_p   D0       stack_a0   GND    sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; doubled for the series stack
Xnand_a0_n2 stack_a0   D4       GND        GND    sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; doubled for the series stack
Xinv_a0_p   sel_a0_n   sel_a0_p VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xinv_a0_n   sel_a0_n   sel_a0_p GND        GND    sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u    ; minimum logic
Xnand_b0_p1 sel_b0_n   D0       VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xnand_b0_p2 sel_b0_n   sign_bar VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xnand_b0_n1 sel_b0_n   D0       stack_b0   GND    sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; doubled for the series stack
Xnand_b0_n2 stack_b0   sign_bar GND        GND    sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; doubled for the series stack
Xinv_b0_p   sel_b0_p   sel_b0_n VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xinv_b0_n   sel_b0_p   sel_b0_n GND        GND    sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u    ; minimum logic

.ends hq_dac
