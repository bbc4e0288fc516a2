# Corner supplies in the command benches

The bias bench (tools/loopgain.py) and the model bench (tools/model_bench.py) write their own decks. Both included the corner header ($SIGNOFF_HEADER) first and the channel fixture after it. The fixture (benches/drive.sp) sets `.param vdd=3.3 vdd_lv=1.2` as defaults, and ngspice keeps the last definition of a parameter, so every corner of these two benches ran at 3.3 V and 1.2 V. Process, temperature and the passives' corners did reach them.

The fault showed in the model bench at the corner grid of make corners: the three supplies of one process and temperature gave the same figures to the fourth decimal (model_agreement 0.0331 deg and model quadrature 1.6494 deg at ss, -40 C, for 3.135, 3.3 and 3.465 V). A two-line deck confirmed the rule: `.param vdd=3.135` followed by `.param vdd=3.3` gives 3.3 V. The deck benches are not affected, because signoff appends its own `.param` lines after the whole deck.

Fix: both scripts now include the header after the fixture. The bias bench's loop margins at the slow and fast corners before this fix were taken at the typical supplies; the figures in the README and the datasheet come from runs after it.
