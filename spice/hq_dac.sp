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

* Each bit has two equal copies. Copy a goes to the sign's side, copy b to
* the sign's side when the bit is set and to the other side when it is
* clear, so a clear bit adds nothing and the total stays constant. Copy a
* does not depend on its bit, so the a copies of all four bits are one
* source of 15 Iu with one switch pair. The kit's MOS mismatch scales with
* the device's whole area, so its draw spreads as the sum of four separate
* copies would.
* Every branch has its own hv cascode, so each source keeps the same drain
* voltage whichever side it feeds and the weight does not depend on ro.
* An off branch lets its switch drain float to about VCASN - 0.2 V, so VCASN
* must stay below about 1.4 V to keep the lv switches within 1.32 V.

* copy a, all bits, 468.75 uA
Xsrc_a      src_a      IDAC     GND        GND    sg13_lv_nmos w=75u   l=4u    ng=75 as=25.5p ad=25.5p ps=201u pd=201u   ; 75 unit fingers
Xsw_a       mid_a      VDD_LV   src_a      GND    sg13_lv_nmos w=60u   l=0.13u ng=30 as=20.4p ad=20.4p ps=140.4u pd=140.4u   ; always on, as copy b's bit switch
Xsw_a_p     casc_a_p   sign_bar mid_a      GND    sg13_lv_nmos w=60u   l=0.13u ng=30 as=20.4p ad=20.4p ps=140.4u pd=140.4u   ; 4 um per Iu, 12.5 mV drop
Xsw_a_n     casc_a_n   sign     mid_a      GND    sg13_lv_nmos w=60u   l=0.13u ng=30 as=20.4p ad=20.4p ps=140.4u pd=140.4u   ; 4 um per Iu, 12.5 mV drop
Xcas_a_p    VCTL_P     VCASN    casc_a_p   GND    sg13_hv_nmos w=300u  l=0.45u ng=60 as=102p ad=102p ps=640.8u pd=640.8u   ; 20 um per Iu, source near 0.35 V
Xcas_a_n    VCTL_N     VCASN    casc_a_n   GND    sg13_hv_nmos w=300u  l=0.45u ng=60 as=102p ad=102p ps=640.8u pd=640.8u   ; 20 um per Iu, source near 0.35 V

* Copy b of each bit passes the bit's switch and then the sign's. Copy a
* passes an always-on switch and the sign's, so both copies see the same
* two drops and the a source matches the b sources at every code.

* copy b, bit 3, 250 uA
Xsrc_b3     src_b3     IDAC     GND        GND    sg13_lv_nmos w=40u   l=4u    ng=40 as=13.6p ad=13.6p ps=107.2u pd=107.2u   ; 40 unit fingers
Xsw_b3_on   on_3       D3       src_b3     GND    sg13_lv_nmos w=32u   l=0.13u ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u   ; 4 um per Iu, 12.5 mV drop
Xsw_b3_off  off_3      clear_3  src_b3     GND    sg13_lv_nmos w=32u   l=0.13u ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u   ; 4 um per Iu, 12.5 mV drop
Xsw_b3_onp  casc_b3_p  sign_bar on_3       GND    sg13_lv_nmos w=32u   l=0.13u ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u   ; set and positive
Xsw_b3_onn  casc_b3_n  sign     on_3       GND    sg13_lv_nmos w=32u   l=0.13u ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u   ; set and negative
Xsw_b3_offp casc_b3_p  sign     off_3      GND    sg13_lv_nmos w=32u   l=0.13u ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u   ; clear and negative
Xsw_b3_offn casc_b3_n  sign_bar off_3      GND    sg13_lv_nmos w=32u   l=0.13u ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u   ; clear and positive
Xcas_b3_p   VCTL_P     VCASN    casc_b3_p  GND    sg13_hv_nmos w=160u  l=0.45u ng=32 as=54.4p ad=54.4p ps=341.76u pd=341.76u   ; 20 um per Iu, source near 0.35 V
Xcas_b3_n   VCTL_N     VCASN    casc_b3_n  GND    sg13_hv_nmos w=160u  l=0.45u ng=32 as=54.4p ad=54.4p ps=341.76u pd=341.76u   ; 20 um per Iu, source near 0.35 V

* copy b, bit 2, 125 uA
Xsrc_b2     src_b2     IDAC     GND        GND    sg13_lv_nmos w=20u   l=4u    ng=20 as=6.8p ad=6.8p ps=53.6u pd=53.6u   ; 20 unit fingers
Xsw_b2_on   on_2       D2       src_b2     GND    sg13_lv_nmos w=16u   l=0.13u ng=8  as=5.44p ad=5.44p ps=37.44u pd=37.44u   ; 4 um per Iu, 12.5 mV drop
Xsw_b2_off  off_2      clear_2  src_b2     GND    sg13_lv_nmos w=16u   l=0.13u ng=8  as=5.44p ad=5.44p ps=37.44u pd=37.44u   ; 4 um per Iu, 12.5 mV drop
Xsw_b2_onp  casc_b2_p  sign_bar on_2       GND    sg13_lv_nmos w=16u   l=0.13u ng=8  as=5.44p ad=5.44p ps=37.44u pd=37.44u   ; set and positive
Xsw_b2_onn  casc_b2_n  sign     on_2       GND    sg13_lv_nmos w=16u   l=0.13u ng=8  as=5.44p ad=5.44p ps=37.44u pd=37.44u   ; set and negative
Xsw_b2_offp casc_b2_p  sign     off_2      GND    sg13_lv_nmos w=16u   l=0.13u ng=8  as=5.44p ad=5.44p ps=37.44u pd=37.44u   ; clear and negative
Xsw_b2_offn casc_b2_n  sign_bar off_2      GND    sg13_lv_nmos w=16u   l=0.13u ng=8  as=5.44p ad=5.44p ps=37.44u pd=37.44u   ; clear and positive
Xcas_b2_p   VCTL_P     VCASN    casc_b2_p  GND    sg13_hv_nmos w=80u   l=0.45u ng=16 as=27.2p ad=27.2p ps=170.88u pd=170.88u   ; 20 um per Iu, source near 0.35 V
Xcas_b2_n   VCTL_N     VCASN    casc_b2_n  GND    sg13_hv_nmos w=80u   l=0.45u ng=16 as=27.2p ad=27.2p ps=170.88u pd=170.88u   ; 20 um per Iu, source near 0.35 V

* copy b, bit 1, 62.5 uA
Xsrc_b1     src_b1     IDAC     GND        GND    sg13_lv_nmos w=10u   l=4u    ng=10 as=3.4p ad=3.4p ps=26.8u pd=26.8u   ; 10 unit fingers
Xsw_b1_on   on_1       D1       src_b1     GND    sg13_lv_nmos w=8u    l=0.13u ng=4  as=2.72p ad=2.72p ps=18.72u pd=18.72u   ; 4 um per Iu, 12.5 mV drop
Xsw_b1_off  off_1      clear_1  src_b1     GND    sg13_lv_nmos w=8u    l=0.13u ng=4  as=2.72p ad=2.72p ps=18.72u pd=18.72u   ; 4 um per Iu, 12.5 mV drop
Xsw_b1_onp  casc_b1_p  sign_bar on_1       GND    sg13_lv_nmos w=8u    l=0.13u ng=4  as=2.72p ad=2.72p ps=18.72u pd=18.72u   ; set and positive
Xsw_b1_onn  casc_b1_n  sign     on_1       GND    sg13_lv_nmos w=8u    l=0.13u ng=4  as=2.72p ad=2.72p ps=18.72u pd=18.72u   ; set and negative
Xsw_b1_offp casc_b1_p  sign     off_1      GND    sg13_lv_nmos w=8u    l=0.13u ng=4  as=2.72p ad=2.72p ps=18.72u pd=18.72u   ; clear and negative
Xsw_b1_offn casc_b1_n  sign_bar off_1      GND    sg13_lv_nmos w=8u    l=0.13u ng=4  as=2.72p ad=2.72p ps=18.72u pd=18.72u   ; clear and positive
Xcas_b1_p   VCTL_P     VCASN    casc_b1_p  GND    sg13_hv_nmos w=40u   l=0.45u ng=8  as=13.6p ad=13.6p ps=85.44u pd=85.44u   ; 20 um per Iu, source near 0.35 V
Xcas_b1_n   VCTL_N     VCASN    casc_b1_n  GND    sg13_hv_nmos w=40u   l=0.45u ng=8  as=13.6p ad=13.6p ps=85.44u pd=85.44u   ; 20 um per Iu, source near 0.35 V

* copy b, bit 0, 31.25 uA
Xsrc_b0     src_b0     IDAC     GND        GND    sg13_lv_nmos w=5u    l=4u    ng=5  as=1.7p ad=1.7p ps=13.4u pd=13.4u   ; 5 unit fingers
Xsw_b0_on   on_0       D0       src_b0     GND    sg13_lv_nmos w=4u    l=0.13u ng=2  as=1.36p ad=1.36p ps=9.36u pd=9.36u   ; 4 um per Iu, 12.5 mV drop
Xsw_b0_off  off_0      clear_0  src_b0     GND    sg13_lv_nmos w=4u    l=0.13u ng=2  as=1.36p ad=1.36p ps=9.36u pd=9.36u   ; 4 um per Iu, 12.5 mV drop
Xsw_b0_onp  casc_b0_p  sign_bar on_0       GND    sg13_lv_nmos w=4u    l=0.13u ng=2  as=1.36p ad=1.36p ps=9.36u pd=9.36u   ; set and positive
Xsw_b0_onn  casc_b0_n  sign     on_0       GND    sg13_lv_nmos w=4u    l=0.13u ng=2  as=1.36p ad=1.36p ps=9.36u pd=9.36u   ; set and negative
Xsw_b0_offp casc_b0_p  sign     off_0      GND    sg13_lv_nmos w=4u    l=0.13u ng=2  as=1.36p ad=1.36p ps=9.36u pd=9.36u   ; clear and negative
Xsw_b0_offn casc_b0_n  sign_bar off_0      GND    sg13_lv_nmos w=4u    l=0.13u ng=2  as=1.36p ad=1.36p ps=9.36u pd=9.36u   ; clear and positive
Xcas_b0_p   VCTL_P     VCASN    casc_b0_p  GND    sg13_hv_nmos w=20u   l=0.45u ng=4  as=6.8p ad=6.8p ps=42.72u pd=42.72u   ; 20 um per Iu, source near 0.35 V
Xcas_b0_n   VCTL_N     VCASN    casc_b0_n  GND    sg13_hv_nmos w=20u   l=0.45u ng=4  as=6.8p ad=6.8p ps=42.72u pd=42.72u   ; 20 um per Iu, source near 0.35 V

* ---------------------------------------------------------------------------
* Switch drivers
* ---------------------------------------------------------------------------

* Sign, both senses buffered: each drives 180 um of switch gate, and the
* pin sees one inverter.
Xsign_p     sign_bar   D4       VDD_LV     VDD_LV sg13_lv_pmos w=8u   l=0.13u ng=4  as=2.72p  ad=2.72p  ps=18.72u  pd=18.72u   ; edges near 0.2 ns into 180 um of gate
Xsign_n     sign_bar   D4       GND        GND    sg13_lv_nmos w=4u   l=0.13u ng=2  as=1.36p  ad=1.36p  ps=9.36u   pd=9.36u    ; edges near 0.2 ns into 180 um of gate
Xsignb_p    sign       sign_bar VDD_LV     VDD_LV sg13_lv_pmos w=8u   l=0.13u ng=4  as=2.72p  ad=2.72p  ps=18.72u  pd=18.72u   ; as sign_bar
Xsignb_n    sign       sign_bar GND        GND    sg13_lv_nmos w=4u   l=0.13u ng=2  as=1.36p  ad=1.36p  ps=9.36u   pd=9.36u    ; as sign_bar

* bit complements
Xclear3_p   clear_3    D3       VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xclear3_n   clear_3    D3       GND        GND    sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u    ; minimum logic
Xclear2_p   clear_2    D2       VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xclear2_n   clear_2    D2       GND        GND    sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u    ; minimum logic
Xclear1_p   clear_1    D1       VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xclear1_n   clear_1    D1       GND        GND    sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u    ; minimum logic
Xclear0_p   clear_0    D0       VDD_LV     VDD_LV sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; minimum logic
Xclear0_n   clear_0    D0       GND        GND    sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u    ; minimum logic

.ends hq_dac
