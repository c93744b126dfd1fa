# Datasheet

`make datasheet` writes doc/datasheet.md and its plots from a sign-off run, so that every figure in the datasheet is
read from one run and names it. It takes a few seconds and adds no work to CI's benches.

| Variable | Default | Meaning |
|---|---|---|
| DATASHEET_RUN | build/signoff/lasma | folder of a whole `signoff run signoff/lasma.toml` |
| DATASHEET_RUN_NAME | the commit of this tree | how the document names the run, such as "the CI run of 1a2b3c4" |
| DATASHEET_TRACE_CORNER | tt | corner of the lock run from reset |
| DATASHEET_SPECTRUM_CORNER | ss | corner of the phase noise by source |
| DATASHEET_N, DATASHEET_SEED | 12, 1 | N and seed of both; N must be 10, 12 or 14, where the model bench prints the jitter |

Without DATASHEET_RUN_NAME the run is named by this tree's commit, and only if every file that signoff recorded in
report.json as read equals the file here and has no uncommitted change (tools/datasheet/run_name.py).

The generator (tools/datasheet/datasheet.py) reads these inputs, and any missing file, figure or unparsed value stops
it with an error before anything is written.

| Input | What is read |
|---|---|
| RUN/report.json | the verdict |
| RUN/spec/values.csv | the worst value of every row at each corner |
| RUN/spec/BENCH/CORNER/command.log | the "name = number" lines of the dco, loop, settle, model, logic, flow, tdc, refrx, div, retime and phase benches |
| RUN/spec/model/CORNER/lasma_fit.txt | each corner's conditions, bank values and flip points |
| RUN/spec/loop/CORNER/lasma_preset.txt, codes.txt, dco_law_check_K.step | the codes that ran, the fine gain of the law check and its time step |
| RUN/spec/phase/ss/phase_samples.txt | the seed with the largest spacing error |
| build/datasheet/trace_CORNER.txt, spectrum_CORNER.txt | `lasma_model trace` and `lasma_model spectrum` on the run's fits; the spectrum must integrate to the model bench's jitter at its N within 0.5% |
| doc/wires.md, doc/crossings.md | the rows that miss at 2x wire loads and at the crossings, lock at 2x, and the runs that they name |
| tests/cases/model/fit_CORNER.txt | the committed fits, to say which keys the run's fits change |
| signoff/pending | every open item with its reason |

doc/plots/make_plots.py draws doc/dco_tuning.png (dco bench, every corner), doc/loop_step_tt.png (loop bench),
doc/lock_trace_CORNER.png and doc/phase_noise_CORNER.png (model), each under 150 kB, with matplotlib from
`make plot-env`. The datasheet shows doc/wires_margins.png as `make wires` drew it.
