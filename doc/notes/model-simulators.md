# Model in two simulators

The model (model/halquad.sv, model/halquad_run.sv) must run in Icarus and Verilator and give the same text. Four things went wrong on the first build, each found by running both simulators on a parameter file fitted at tt.

| Problem | Cause | Fix |
|---|---|---|
| Icarus refused the model with a syntax error on every line of the loader | `expect` is a SystemVerilog keyword (the assertion statement) and `cell` a Verilog configuration keyword; both were task and loop names | renamed to `read_value` and `iq` |
| vvp crashed with a segmentation fault in the state sweep, after the parameters had loaded | an element of a module-level real array passed as the output argument of a task in another instance, from inside an automatic task; the same call outside an automatic task, or into a scalar, ran | every model result comes back through scalars (`fill_sweep`) before it is stored |
| Verilator stopped at a comment | a comment line that begins with the word "Verilator" is read as a pragma | the comment was reworded |
| The Verilator build took 66 s of CPU time at every corner | 8.5 MB of C++ from unrolled loops (the 18 001-point array scan and the map), compiled with -Os, and the timing runtime | `--no-timing`, `--unroll-count 1` and `-O0` for the generated code and the runtime: 14 s, the same output text; the model itself runs in 0.1 s |

Both runs of the fitted model at tt gave byte-identical output (`cmp`), and the test test_icarus_and_verilator_agree runs the same comparison on a synthetic parameter set.
