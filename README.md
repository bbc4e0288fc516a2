# halquad

halquad is a 24 to 40 GHz dual-beam active phase shifter for one receive channel of a 5G handset phased array, in IHP SG13G2. One differential input drives a cascode buffer and a two-stage RC polyphase filter. Shunt inductors across the filter outputs resonate the load of both vector modulators. Each beam sums an I and a Q Gilbert cell, steered by sign-magnitude current DACs through diode loads, in a common-base combiner that drives a 100 ohm differential load. Each beam has 32 states of 11.25 degrees, chosen from one state-to-code table per band.

## 1. Block diagram

The signal path and the control path are shown below.

```
               +--------+   +-----------------------+  IP QP IN QN  +------------------+   +-------------+
 RFIN_P/N ---->| hq_buf |-->| hq_core               |--------+----->| hq_vm, beam A    |-->| L, 100 ohm  |--> OUTA_P/N
 100 ohm EMF   | 6 mA   |   | filter 200 ohm,       |  taps  |      | quads, combiner  |   +-------------+
               +--------+   | poles 25.5, 42.5 GHz  |<-- Lsh |      +------------------+
                            | 8 input pairs         |        +----->| hq_vm, beam B    |-->| L, 100 ohm  |--> OUTB_P/N
                            +-----------------------+               +------------------+   +-------------+
  AI AQ BI BQ [4:0] ---> 4 x hq_dac (sign + 4 bits) ---> diode loads ---> quad control voltages
  IREF 100 uA ---------> hq_bias ---> tail and DAC references, VB_IN, VB_BUF, VB_CAS, VREF_D, VCASN
```

## 2. Results

The table below gives the worst figure over the five locked corners (tt, slow_cold, slow_hot, fast_cold, fast_hot) from one run of `signoff run signoff/halquad.toml` on 2026-12-21, on the design as committed with this table. The buffer, modulators, DACs and bias are schematic transistors; the core (the filter and the eight input pairs) is the drawn layout, extracted with capacitance only, so every figure below comes from that mix, except the model rows, which come from the behavioural model fitted to block runs of the same mix. Every device keeps the kit's self-heating. Every corner and every mismatch sample reached its operating point. Rows not met at every corner are listed with their reason and attempts in signoff/pending. Every failing row is pending, and the planted faults were caught; the run's verdict is given below the CPU table.

| Figure | Limit | Worst value | Corner | Status |
|---|---|---|---|---|
| steps_typ, worst step error | at most 11.25 deg | 1.24 deg | tt | met |
| steps, worst step error | at most 11.25 deg | 2.01 deg | slow_cold | met |
| rms phase error, 28 / 39 GHz | at most 7 deg | 1.17 / 1.10 deg | fast_hot | met |
| rms gain error, 28 / 39 GHz | at most 1.5 dB | 0.78 / 0.80 dB | slow_cold | met |
| mean gain, 28 GHz | at least -3 dB | -0.28 dB (tt +3.12 dB) | slow_hot | met |
| mean gain, 39 GHz | at least -3 dB | -5.05 dB (tt -0.60 dB, slow_cold -2.77 dB) | slow_hot | pending |
| cross-beam phase, 28 / 39 GHz | at most 1.5 deg | 0.58 / 0.47 deg | slow_cold | met |
| cross-beam gain, 28 / 39 GHz | at most 0.25 dB | 0.074 / 0.054 dB | slow_cold | met |
| noise figure, 28 GHz | at most 15 dB | 13.95 dB (tt 10.52 dB) | slow_hot | met |
| noise figure, 39 GHz | at most 15 dB | 18.07 dB (tt 13.26 dB, slow_cold 15.24 dB) | slow_hot | pending |
| quadrature error under mismatch at the committed states, 30 samples a corner, 28 / 39 GHz | at most 4 deg | 7.90 / 6.69 deg | slow_cold | pending |
| quadrature error without mismatch at the committed states, 28 / 39 GHz (own rows) | at most 4 deg | 3.41 / 2.15 deg | slow_cold, fast_cold | met |
| quadrature error without mismatch over all 32 states, 28 / 39 GHz (own rows) | at most 4 deg | 3.41 / 2.15 deg | slow_cold, fast_cold | met |
| all-state worst above the committed states, 28 / 39 GHz (own rows) | at most 0.25 deg | 0 / 0.010 deg | slow_hot | met |
| supply power | at most 130 mW at tt | 123.3 mW | tt | met |
| largest npn13G2 Vce, -15 dBm in | at most 1.5 V | 1.47 V | fast_cold | met |
| smallest npn13G2 Vcb, -15 dBm in (own row) | at least -0.3 V | -0.27 V | slow_hot | met |
| settled peak-to-peak | at most 1 mV | 0.55 mV (tt 0.06 mV) | slow_hot | met |
| largest Vce of a conducting npn13G2 over the power-up (own row) | at most 1.5 V | 2.70 V, buffer pair at 0.09 uA (tt 2.56 V, slow_hot 1.49 V) | fast_cold | pending |
| largest Vce of an npn13G2 above 1 % of its current over the power-up (own row) | at most 1.5 V | 2.05 V, quads at 2.4 % (tt 1.58 V, slow_hot 1.44 V) | fast_cold | pending |
| largest Vce above 1 % of its current over the recovery from a 100 ns brownout to 2.0 V, fast corners (own row) | at most 1.5 V | 2.16 V, buffer pair at 1.3 %; bias block's Xqv 1.99 V at its full current (fast_hot 2.02 V) | fast_cold | pending |
| largest Vce above 1 % of its current over the recovery from a 100 ns dropout to 0 V, fast corners (own row) | at most 1.5 V | 2.37 V, quads at 14 % (fast_cold 2.12 V) | fast_hot | pending |
| start-up holds released after each dip (own rows) | at most 0.1 V | 0.011 V | fast_hot | met |
| start-up holds released by 95 ns (own row) | at most 0.1 V | 0.012 V | slow_hot | met |
| bias loop phase margin | at least 45 deg | 90.7 deg | slow_hot | met |
| every feedback loop's phase margin | at least 45 deg | 56.5 deg | fast_cold | met |
| rms phase error under mismatch, 3 samples at tt, 28 / 39 GHz (own rows) | at most 7 deg | 5.04 / 4.98 deg | tt | met in these three samples; larger mismatch runs put some samples above 7 deg |
| steps_typ on the sweep without noise (own row, the DAC fault's target) | at most 11.25 deg | 1.24 deg | tt | met |
| rms phase error, 28 / 39 GHz (stretch) | at most 4 deg | 1.17 / 1.10 deg | fast_hot | met |
| input P1dB, 28 GHz (stretch) | at least -15 dBm | -17.5 dBm | tt | printed, missed |
| model agreement, \|model - transistors\| of the rms phase error at 28 GHz | at most 1.5 deg | 0.070 deg | fast_cold | met |
| the model's quadrature error at 28 GHz (own row, the second F1 entry's target) | at most 4 deg | 1.05 deg | tt | met |
| the model against the transistors state by state, phase / gain (own rows) | at most 0.5 deg / 0.25 dB | 0.40 deg / 0.061 dB | slow_cold | met |

The planted faults F1 (the filter's Q capacitors, rebuilt into the drawn core) and F2 (a DAC sign) were caught in the same run, F1 twice: by the transistors' quad_28_nominal (13.6 to 16.7 deg over the corners) and by the model's own quadrature row (13.8 deg with the patch). F2 gave a step error of 24.3 deg.

The quad bench judges each band with its own table at both ends of its signed error range over the 32 states (states 15 and 8 at 28 GHz, 15 and 7 at 39 GHz), and the sweep reads the quadrature of every state, so a design change that moves the worst state off that list fails the gap rows (doc/notes/quad-states.md). Judged at those states the mismatch rows read 7.90 and 6.69 deg, against 7.34 and 6.23 deg at state 0 of the 28 GHz table before.

The drawn core has its own sign-off, `signoff run signoff/hq_core.toml`, which ended SIGNOFF PASS in a run on the same day: DRC with zero errors, LVS matched, capacitance-only extraction (wire resistance is not extracted), core_quad 1.83 deg at slow_cold against 4 deg on the extraction, and the planted fault F3 (the Q tap routed the long way round) caught. doc/core.md describes the layout.

The following table gives the time of both runs, each timed with `/usr/bin/time` alone on an 8-core machine on 2026-12-21.

| Run | Wall time, 8 cores | CPU time (user + system) |
|---|---|---|
| `signoff run signoff/halquad.toml` | 1 222 s | 8 257 s |
| `signoff run signoff/hq_core.toml` | 22 s | 89 s |
| both | | 8 346 s (139.1 min) |

In that run the dips bench, with a largest step of 100 ps, stopped with a time step too small at fast_cold, so its rows gave no value there and the run ended SIGNOFF FAIL. With a 50 ps step, as committed, it runs at both corners (`signoff sim signoff/halquad.toml dips`, 257 and 231 s), and its rows above come from those runs; the sign-off as committed therefore takes about 143 CPU minutes, within the 150 that a 2-core CI machine allows for. This machine ran every bench whose netlist did not change 37 to 75 % slower than the timed run of the design before (sweep 2 379 s against 1 735 s, cross 1 630 s against 1 126 s, quad 1 867 s against 1 156 s), with nothing else running beside it. The longest run, the sweep at fast_hot, took 613 s against its 45-minute time-out (23 %). doc/notes/cpu-budget.md keeps the ledger, bench by bench.

The bias block brings its levels up in order (doc/notes/startup-order.md), and every node settles within 1 mV by 95 ns at every corner and at the six crossed corners (results/crossed.txt). The power bench now saves every collector current and reads each overstress with its current, and a second bench takes VCC through a 100 ns brownout to 2.0 V and a 100 ns dropout to 0 V, each left with a 1 ns return. The readings show real overstress at the fast corners, not leakage: at fast_cold the quads carry 67 % of their current at 1.87 V while VREF_D sags under the DAC currents, and both dips overstress the bias block and the RF stack on the return; the start-up rows are pending. A start-up rebuilt as logic, with a supply detector, a re-armed timer, a window and a DAC-current check on HOLD, and the buffer tail and the pairs' collectors held while the holds are up, meets every power-bench row at the five corners and every dips row at fast_hot, but is not landed: with it the channel's operating point fails gmin stepping at slow_cold and slow_hot, and the transient operating point that stands in leaves the sources ramped for every later analysis (design review, section 8). It is kept on the branch startup-rework. The datasheet gives every bias branch with its current and purpose, and the gain referred to the source EMF beside the rows' pin-referred gain.

The behavioural model (model/halquad.sv, real-number SystemVerilog) runs in Icarus and Verilator from parameters that the model bench fits to block runs of the transistors at the same corner. Its rms phase error at 28 GHz stays within 0.07 deg of the transistors' at the five locked corners, and its states within 0.40 deg and 0.061 dB of the transistors' one by one. From the model, a four-element half-wavelength array with beam A at -30 deg and beam B at +30 deg points both beams within 0.03 deg and leaves -25 dB of each beam in the other's direction at tt (results/model.txt). The long records of section 3 give, with their failures: every one of the 27 process, supply and temperature corners meets the four cross-beam rows on transistors, while the model's 39 GHz mean gain misses -3 dB at the six slow corners at 27 and 85 C, and 6 of 30 mismatch samples at tt put the 28 GHz quadrature error over 4 deg (results/corners.txt); the input P1dB at tt is -16.7 to -17.6 dBm at 28 GHz and -14.3 to -15.0 dBm at 39 GHz over all 32 states of both beams (results/p1db.txt). results/typ.txt, results/corners.txt and results/p1db.txt were made on the design before the bias block's rework, and results/model.txt before the DAC rebuild. doc/datasheet.rst gives every figure with its corner and source.

## 3. Use

The whole channel at typical, both beams over all 32 states at 28 and 39 GHz, with the figures written to results/typ.txt:

    make typ

The tests and the sign-off, as CI runs them:

    make test

`make codes` reruns the typical-corner characterisation and the table chooser (tools/codes.py), which rewrites codes/. `make blocks` runs the block benches under benches/blocks/ by hand. `make core` draws the core (build/gds/hq_core.gds), signs it off with signoff/hq_core.toml and runs the quad bench on its extraction; doc/core.md describes the layout.

The long records are make targets outside CI, each written to results/ with its failures:

| Target | Record | What it runs |
|---|---|---|
| `make model` | results/model.txt | the model bench at tt: block runs, the model in Icarus and Verilator, beam A's transistor sweep at 28 GHz |
| `make corners` | results/corners.txt | the cross bench and the model bench at the 27 corners of process, supply and temperature, and the quad bench with 30 mismatch samples at tt |
| `make p1db` | results/p1db.txt | input P1dB of both beams over all 32 states at 28 and 39 GHz, at tt |
| `make crossed` | results/crossed.txt | the short benches once at six crossed corners (benches/crossed.toml) |

`make plots` draws the datasheet's plots into doc/plots/ with a pinned matplotlib, and `make datasheet` writes the datasheet's table of electrical characteristics (doc/characteristics.rst) from the last `signoff run signoff/halquad.toml`. doc/datasheet.rst is the datasheet.

## 4. Tools

The project needs the following tools on the machine.

| Tool | Use |
|---|---|
| signoff | the sign-off command; `make test` runs `signoff run` on each configuration in signoff/ |
| ngspice 45 | every bench, with the kit's OSDI models |
| IHP SG13G2 kit under PDK_ROOT | device models (npn13G2, sg13_lv, sg13_hv, rppd, cap_cmim) |
| Python 3.11 and pytest 8.3.4 | the code chooser, bench reductions and their tests |
| KLayout 0.30 Python module ($PYTHON_EXE) | layout/core.py and layout/plot.py, with the kit's PCells |
| Icarus Verilog 13 and Verilator 5 with g++ | the behavioural model, run in both by the model bench |
| matplotlib 3.10.8 (installed by `make plots` under build/) | the datasheet's plots |

Only the last line of `signoff run`, SIGNOFF PASS, means signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, and is not signed off.

The scripts are Python although the team's preferred language is Tcl, because the specification names Python for the code chooser and the kit's layout cells are KLayout Python PCells. The bench reductions share one module with the chooser, so they are Python too.

## 5. Files

The repository is laid out as follows.

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top cell halquad.sp |
| benches/ | channel benches and their post scripts; benches/blocks/ holds the block benches |
| codes/ | generated state tables and their ngspice includes |
| model/ | the real-number SystemVerilog model (halquad.sv) and its runner (halquad_run.sv) |
| tools/ | the code chooser, the shared reductions, the loop-gain and model bench commands, the record and plot scripts |
| layout/ | the KLayout script that draws hq_core, and the one that pictures it |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet (datasheet.rst with its generated characteristics.rst and plots/), the core's layout, the design review table and the design notes |
| results/ | the long records of section 3, each naming the command that made it |
