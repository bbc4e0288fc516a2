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

The table below gives the worst figure over the five corners (tt, slow_cold, slow_hot, fast_cold, fast_hot) from one run of `signoff run signoff/halquad.toml`, on schematic transistors with estimated wire loads. No figure comes from an extracted layout or from the model yet. The input pairs, quads and combiners run without self-heating (selft=0), because the model's thermal node stalls the channel's operating point. Rows not met at every corner are listed with their reason in signoff/pending.

| Figure | Limit | Worst value | Corner | Status |
|---|---|---|---|---|
| steps_typ, worst step error (tt) | at most 11.25 deg | 1.37 deg | tt | met |
| steps, worst step error | at most 11.25 deg | 2.14 deg | fast_cold | met |
| rms phase error, 28 / 39 GHz | at most 7 deg | 1.06 / 1.12 deg | slow_cold | met |
| rms gain error, 28 / 39 GHz | at most 1.5 dB | 0.84 / 0.88 dB | slow_cold | met |
| mean gain, 28 GHz | at least -3 dB | -0.78 dB (tt +2.59 dB) | slow_hot | met |
| mean gain, 39 GHz | at least -3 dB | -4.70 dB (tt +0.29 dB) | slow_hot | pending |
| cross-beam phase, 28 / 39 GHz | at most 1.5 deg | 0.48 / 0.52 deg | slow_cold | met |
| cross-beam gain, 28 / 39 GHz | at most 0.25 dB | 0.087 / 0.043 dB | slow_cold | met |
| noise figure, 28 GHz | at most 15 dB | 14.2 dB (tt 11.1 dB) | slow_hot | met |
| noise figure, 39 GHz | at most 15 dB | 17.5 dB (tt 12.9 dB) | slow_hot | pending |
| quadrature error under mismatch, 28 / 39 GHz | at most 4 deg | 6.9 / 4.9 deg, samples not converging | slow_cold, fast_cold | pending |
| quadrature error without mismatch, 28 / 39 GHz (own rows) | at most 4 deg | 2.77 / 2.30 deg | slow_cold, fast_cold | met |
| supply power | at most 130 mW at tt | 121.4 mW | tt | met |
| largest npn13G2 Vce, -15 dBm in | at most 1.5 V | 1.61 V (tt 1.30 V) | fast_hot | pending |
| settled peak-to-peak | at most 1 mV | 2.09 mV (tt 0.97 mV) | slow_hot | pending |
| bias loop phase margin | at least 45 deg | 88.2 deg | fast_hot | met |
| rms phase error under mismatch, 3 samples (own rows) | at most 7 deg | 8.48 / 8.29 deg, one sample not converging | tt | pending |
| input P1dB, 28 GHz (stretch) | at least -15 dBm | -17.4 dBm | tt | printed |
| model agreement | at most 1.5 deg | not built | - | pending |

The sign-off run took about 75 minutes on this machine's 8 cores, most of it in mismatch samples whose operating point does not converge.

## 3. Use

The whole channel at typical, both beams over all 32 states at 28 and 39 GHz, with the figures written to results/typ.txt:

    make typ

The tests and the sign-off, as CI runs them:

    make test

`make codes` reruns the typical-corner characterisation and the table chooser (tools/codes.py), which rewrites codes/. `make p1db` records the compression of beam A at state 0 and 28 GHz in results/p1db.txt. `make blocks` runs the block benches under benches/blocks/ by hand. `make core` draws the core (build/gds/hq_core.gds), signs it off with signoff/hq_core.toml and runs the quad bench on its extraction; doc/core.md describes the layout. `make corners` and `make model` are not built yet and say so.

## 4. Tools

The project needs the following tools on the machine.

| Tool | Use |
|---|---|
| signoff | the sign-off command; `make test` runs `signoff run` on each configuration in signoff/ |
| ngspice 45 | every bench, with the kit's OSDI models |
| IHP SG13G2 kit under PDK_ROOT | device models (npn13G2, sg13_lv, sg13_hv, rppd, cap_cmim) |
| Python 3.11 and pytest 8.3.4 | the code chooser, bench reductions and their tests |
| KLayout 0.30 Python module ($PYTHON_EXE) | layout/core.py and layout/plot.py, with the kit's PCells |

Only the last line of `signoff run`, SIGNOFF PASS, means signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, and is not signed off.

The scripts are Python although the team's preferred language is Tcl, because the specification names Python for the code chooser and the kit's layout cells are KLayout Python PCells. The bench reductions share one module with the chooser, so they are Python too.

## 5. Files

The repository is laid out as follows.

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top cell halquad.sp |
| benches/ | channel benches and their post scripts; benches/blocks/ holds the block benches |
| codes/ | generated state tables and their ngspice includes |
| tools/ | the code chooser, the shared reductions, the block run script |
| layout/ | the KLayout script that draws hq_core, and the one that pictures it |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the design review table and the design notes |
