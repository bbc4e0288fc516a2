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

The table below gives the worst figure over the five locked corners (tt, slow_cold, slow_hot, fast_cold, fast_hot) from one run of `signoff run signoff/halquad.toml` on 2026-12-20, on the design as committed with this table. The buffer, modulators, DACs and bias are schematic transistors; the core (the filter and the eight input pairs) is the drawn layout, extracted with capacitance only, so every figure below comes from that mix, except the two model rows, which come from the behavioural model fitted to block runs of the same mix. Every device keeps the kit's self-heating. Every corner and every mismatch sample reached its operating point. Rows not met at every corner are listed with their reason and attempts in signoff/pending.

| Figure | Limit | Worst value | Corner | Status |
|---|---|---|---|---|
| steps_typ, worst step error | at most 11.25 deg | 1.21 deg | tt | met |
| steps, worst step error | at most 11.25 deg | 2.00 deg | slow_cold | met |
| rms phase error, 28 / 39 GHz | at most 7 deg | 1.13 / 1.03 deg | fast_hot | met |
| rms gain error, 28 / 39 GHz | at most 1.5 dB | 0.78 / 0.80 dB | slow_cold | met |
| mean gain, 28 GHz | at least -3 dB | -0.32 dB (tt +3.01 dB) | slow_hot | met |
| mean gain, 39 GHz | at least -3 dB | -5.13 dB (tt -0.72 dB, slow_cold -2.64 dB) | slow_hot | pending |
| cross-beam phase, 28 / 39 GHz | at most 1.5 deg | 0.57 / 0.47 deg | slow_cold | met |
| cross-beam gain, 28 / 39 GHz | at most 0.25 dB | 0.074 / 0.054 dB | slow_cold | met |
| noise figure, 28 GHz | at most 15 dB | 14.1 dB (tt 10.6 dB) | slow_hot | met |
| noise figure, 39 GHz | at most 15 dB | 18.3 dB (tt 13.4 dB, slow_cold 15.03 dB) | slow_hot | pending |
| quadrature error under mismatch, 30 samples a corner, 28 / 39 GHz | at most 4 deg | 7.30 / 6.25 deg | slow_cold | pending |
| quadrature error without mismatch, 28 / 39 GHz (own rows) | at most 4 deg | 2.85 / 2.02 deg | slow_cold, fast_cold | met |
| supply power | at most 130 mW at tt | 122.7 mW | tt | met |
| largest npn13G2 Vce, -15 dBm in | at most 1.5 V | 1.49 V | fast_cold | met |
| smallest npn13G2 Vcb, -15 dBm in (own row) | at least -0.3 V | -0.27 V | slow_hot | met |
| settled peak-to-peak | at most 1 mV | 9.9 mV (tt 0.65 mV) | slow_hot | pending |
| bias loop phase margin | at least 45 deg | 87.9 deg | fast_hot | met |
| every feedback loop's phase margin | at least 45 deg | 59.1 deg | fast_hot | met |
| rms phase error under mismatch, 3 samples at tt, 28 / 39 GHz (own rows) | at most 7 deg | 6.36 / 6.22 deg | tt | met |
| steps_typ on the sweep without noise (own row, the DAC fault's target) | at most 11.25 deg | 1.21 deg | tt | met |
| rms phase error, 28 / 39 GHz (stretch) | at most 4 deg | 1.13 / 1.03 deg | fast_hot | met |
| input P1dB, 28 GHz (stretch) | at least -15 dBm | -17.5 dBm | tt | printed, missed |
| model agreement, \|model - transistors\| of the rms phase error at 28 GHz | at most 1.5 deg | 0.088 deg (model 0.39, transistors 0.46 deg at tt) | fast_cold | met |
| the model's quadrature error at 28 GHz (own row, the second F1 entry's target) | at most 4 deg | 1.05 deg | tt | met |

The planted faults F1 (the filter's Q capacitors, rebuilt into the drawn core) and F2 (a DAC sign) were caught in the same run, F1 twice: by the transistors' quad_28_nominal and by the model's own quadrature row (13.8 deg with the patch, from the model bench at tt on a patched copy). That run ended SIGNOFF FAIL for one reason only: signoff/pending still listed model_agreement, which the run met at every corner. The row has been taken off the list, and every other failing item is on it.

The drawn core has its own sign-off, `signoff run signoff/hq_core.toml`, which ended SIGNOFF PASS in a run on the same day: DRC with zero errors, LVS matched, capacitance-only extraction (wire resistance is not extracted), core_quad 1.83 deg at slow_cold against 4 deg on the extraction, and the planted fault F3 (the Q tap routed the long way round) caught. doc/core.md describes the layout.

| Run | Wall time, 8 cores | CPU time (user) |
|---|---|---|
| `signoff run signoff/halquad.toml` | 1644 s | 10 503 s (175 min) |
| `signoff run signoff/hq_core.toml` | 38 s | 131 s |

`.ci/run` on a clean clone with an empty HOME, of commit 7239961, took 1744 s on 8 cores: pytest 256 passed, `signoff run signoff/halquad.toml` ended SIGNOFF OPEN in 1621 s (spec 24 of 29 items, every failing item pending; faults 3 of 3 caught) and `signoff run signoff/hq_core.toml` SIGNOFF PASS in 32 s. The same run of 5b25584 (documents changed only) failed one fault entry, because the two F1 entries built the layout at the same time and the kit's PCell library shares one temporary file (doc/notes/pycell-temp-file.md); `make core-gds` now gives each build its own temporary folder. The full `.ci/run` was not repeated after that fix, because the session had less time left than twice its wall time; the checks run on a clean clone of the fix are listed in the closing note of this work.

The CPU time is over the 150 minutes that a 2-core CI machine allows for; it is listed as cpu_budget in signoff/pending, with the attempts in doc/notes/cpu-budget.md.

The behavioural model (model/halquad.sv, real-number SystemVerilog) runs in Icarus and Verilator from parameters that the model bench fits to block runs of the transistors at the same corner. Its rms phase error at 28 GHz stays within 0.09 deg of the transistors' at the five locked corners and at all 27 corners of `make corners`. From the model, a four-element half-wavelength array with beam A at -30 deg and beam B at +30 deg points both beams within 0.04 deg and leaves -25 dB of each beam in the other's direction at tt (results/model.txt). The long records of section 3 give, with their failures: every one of the 27 process, supply and temperature corners meets the four cross-beam rows on transistors, while the model's 39 GHz mean gain misses -3 dB at the six slow corners at 27 and 85 C, and 6 of 30 mismatch samples at tt put the 28 GHz quadrature error over 4 deg (results/corners.txt); the input P1dB at tt is -16.7 to -17.6 dBm at 28 GHz and -14.3 to -15.0 dBm at 39 GHz over all 32 states of both beams (results/p1db.txt). doc/datasheet.rst gives every figure with its corner and source.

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
