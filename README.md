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

The table below gives the figures of the last run of each bench, on schematic transistors with estimated wire loads. Each names the command that made it. Rows not yet met at every corner are listed with their reason in signoff/pending.

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
RESULTS_TABLE

## 3. Use

The whole channel at typical, both beams over all 32 states at 28 and 39 GHz, with the figures written to results/typ.txt:

    make typ

The tests and the sign-off, as CI runs them:

    make test

`make codes` reruns the typical-corner characterisation and the table chooser (tools/codes.py), which rewrites codes/. `make blocks` runs the block benches under benches/blocks/ by hand.

## 4. Tools

The project needs the following tools on the machine.

| Tool | Use |
|---|---|
| signoff | the sign-off command; `make test` runs `signoff run` on each configuration in signoff/ |
| ngspice 45 | every bench, with the kit's OSDI models |
| IHP SG13G2 kit under PDK_ROOT | device models (npn13G2, sg13_lv, sg13_hv, rppd, cap_cmim) |
| Python 3.11 and pytest 8.3.4 | the code chooser, bench reductions and their tests |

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
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the design review table and the design notes |
