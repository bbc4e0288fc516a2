* ---------------------------------------------------------------------------
* drive.sp    channel testbench: source, loads, supplies, code drivers
* ---------------------------------------------------------------------------
* Included by fixture.sp and by the loop bench, which instance the channel
* themselves. Corner values of vdd and vdd_lv come from the sign-off run
* and override the defaults below.

.include $ROOT/spice/halquad.sp
.include $ROOT/spice/hq_ind.sp
.param vdd=3.3 vdd_lv=1.2 rf_amp=0 rf_freq=28e9 ramp=0 kick=0

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------
* With ramp=1 both supplies and IREF start from zero and rise in 1 ns. The ramp
* begins at 0.1 ns, because the HBT model cannot take its first time step
* while a supply moves at time zero.
Vvcc  vcc 0 dc {vdd*(1-ramp)} pwl(0 {vdd*(1-ramp)} 0.1n {vdd*(1-ramp)} 1.1n {vdd})
Vlv   vlv 0 dc {vdd_lv*(1-ramp)} pwl(0 {vdd_lv*(1-ramp)} 0.1n {vdd_lv*(1-ramp)} 1.1n {vdd_lv})
Iref  0 iref dc {100u*(1-ramp)} pwl(0 {100u*(1-ramp)} 0.1n {100u*(1-ramp)} 1.1n 100u)
Rref  iref 0 1meg

* ---------------------------------------------------------------------------
* Source, 100 ohm differential
* ---------------------------------------------------------------------------
* One reference source drives both sides through noiseless controlled
* sources, so .noise refers the output noise to the differential EMF. The
* source resistors are noiseless too; the figure adds their 290 K noise.
* A kick pulse in series with RFIN_P serves the settling bench.
Vemf  emf 0 dc 0 ac 1 sin(0 {rf_amp} {rf_freq})
Vkick kick 0 dc 0 pulse(0 {kick} 50n 10p 10p 100p 1)
Esp   sp kick emf 0 0.5
Esn   sn 0 emf 0 -0.5
Rsp   sp rfp 50 noisy=0
Rsn   sn rfn 50 noisy=0

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* Noiseless, because the load's own noise belongs to the next stage.
Rla   outap outan 100 noisy=0
Rlb   outbp outbn 100 noisy=0

* ---------------------------------------------------------------------------
* Code drivers
* ---------------------------------------------------------------------------
* Static VDD_LV-level sources through 1 kohm; the benches set them with alter.
Vai4 dai4 0 0
Vai3 dai3 0 0
Vai2 dai2 0 0
Vai1 dai1 0 0
Vai0 dai0 0 0
Vaq4 daq4 0 0
Vaq3 daq3 0 0
Vaq2 daq2 0 0
Vaq1 daq1 0 0
Vaq0 daq0 0 0
Vbi4 dbi4 0 0
Vbi3 dbi3 0 0
Vbi2 dbi2 0 0
Vbi1 dbi1 0 0
Vbi0 dbi0 0 0
Vbq4 dbq4 0 0
Vbq3 dbq3 0 0
Vbq2 dbq2 0 0
Vbq1 dbq1 0 0
Vbq0 dbq0 0 0
Rai4 dai4 ai4 1k
Rai3 dai3 ai3 1k
Rai2 dai2 ai2 1k
Rai1 dai1 ai1 1k
Rai0 dai0 ai0 1k
Raq4 daq4 aq4 1k
Raq3 daq3 aq3 1k
Raq2 daq2 aq2 1k
Raq1 daq1 aq1 1k
Raq0 daq0 aq0 1k
Rbi4 dbi4 bi4 1k
Rbi3 dbi3 bi3 1k
Rbi2 dbi2 bi2 1k
Rbi1 dbi1 bi1 1k
Rbi0 dbi0 bi0 1k
Rbq4 dbq4 bq4 1k
Rbq3 dbq3 bq3 1k
Rbq2 dbq2 bq2 1k
Rbq1 dbq1 bq1 1k
Rbq0 dbq0 bq0 1k

