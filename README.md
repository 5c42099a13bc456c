# silt-array

A Python compiler for the capacitor DAC of a differential SAR ADC on SKY130: a charge-sharing (CS)
coarse sub-DAC plus a merged-capacitor-switching (MCS) fine sub-DAC, with the extraction loop that
re-solves C_u,cs and V_REF,LSB from the extracted comparator-input parasitic (thesis eq. 4.1–4.3).

## Set-up on a fresh machine

    make          # installs the package and builds configs/sar10.yaml end to end (all stages below)
    make test     # the test suite, then the short sign-off of sar10 (what CI runs: .ci/run)

Both install the package with its Python dependencies into `.venv/` inside the clone (`make install`), never
into the machine's interpreter: a second clone on the same machine cannot re-point the first. The EDA tools
(ngspice, Magic, Netgen, KLayout, Icarus, Yosys, OpenVAF, OpenROAD) and the sky130A kit are used where the
machine has them; `.ci/run` checks each and installs a missing Debian-packaged one.

`.ci/run` (install, then `make test`) measured on clean clones held to 2 cores (`taskset -c 0,1`) at f8f709b:
48.8 min on an otherwise idle machine (the suite 13.3 min, `make signoff-short` 34.1 min: cells 14.9 (the
comparator 11.5), extraction loop 7.6, sim 9.5); 61.5 min at cb76de7 with other work on the machine's
remaining cores (suite 13.6, cells 16.7, extraction loop 13.6, sim 13.2). Earlier runs (b997b36, 4d0125f):
42–44.5 min. `make` ran about 5.5 h on a 2-core machine,
almost all of it the sim stage's transistor-level conversions (97 codes at six corners plus noise,
ideal-comparator and Monte Carlo runs), measured before every ngspice run was made single-threaded (its OpenMP
default of two threads per process stalled several processes sharing two cores: three sampling-switch runs
took over 200 s each against 34–51 s single-threaded); a run that is stopped resumes from its finished chunks.

Other targets: `make signoff-short` (CI's sign-off, below), `make signoff-reduced` (six corners, the sim's
carry codes: what `docs/datasheets/sar10.md` is generated from), `make release` (refuses while the unmet list
or the list of figures without a cross-check holds a row), `make mc RUNS=N` (fixed-seed Monte Carlo of N runs, 30 by
default: the behavioural model, the comparator's transistor-level offset at every corner, the extracted capacitor
weights with the measured comparator offset; after `make`), `make cs-slice JOBS=9` (the charge-sharing
slice's design note `docs/design/cs_slice.md`: the kit's OFF-device tables, the budgets the cell's lines give,
nine candidate topologies benched at the six corners; 20 min on 8 cores), `make clean`.

## Sign-off and the unmet list

`make signoff-short` = `silt-array signoff configs/sar10.yaml --profile short --jobs 2`: every stage of the
configuration from a clean folder (`build/sar10_short`), with the profile `short` of `configs/sar10.yaml` merged
on top: tt/27 °C, ss/−40 °C and ff/85 °C; Monte Carlo of 10 runs (comparator offset, extracted capacitor
weights); the extraction loop's transistor-level step at the coarse groups' major carries (32, 64, 128, 256,
512); full-ADC conversions at the codes either side of each of them. Then the planted faults (`plants`
stage: C_u,cs mis-sized, a net shorted and one opened in the layout, a MiM spacing cut, a dummy removed, a
shield cut, each caught for its own reason) and `check`: every line of the run — the system table at each
corner and in the Monte Carlo, each cell's table, the DRC counts (Magic and the kit's KLayout deck) and LVS
verdict of every layout, the layout check, controller, loop convergence, conversions, planted faults, and
each stage having finished — against its limit and against `configs/sar10.unmet.yaml`, the one list of
unmet figures. The gate fails when a line outside the list fails or is missing, when a listed line passes
(take it off), and when a listed value gets worse than recorded beyond the list's tolerance. At the end of
every run CI prints every row of the requirements' table, met or not (the requirements' figure from
`configs/sar10.requirements.yaml`, the configuration's limit, the worst value of the run), then the list with
the requirements' figure beside each limit, and the figures that have no independent cross-check yet. A limit
never changes: each row of the table is the requirements' figure (`tests/test_limits.py`); what the design needs
tighter is a derived budget line of the cell that sets it (`derives_from:`), never looser than its row.
Everything generated goes to `build/<config>/` (git-ignored). Tools used where they lie: ngspice,
Magic, Netgen, KLayout, OpenVAF, Yosys, Icarus, and the sky130A kit under `$PDK_ROOT`.

## Command

    silt-array STAGE CONFIG [--profile NAME] [--jobs N] [--mc-runs N] [--gds FILE] [--plant FAULT] [--only CELL]

| stage | what it does | result |
|---|---|---|
| analyze | hand analysis: sympy relations, charge-conservation model, thesis cross-check, noise/offset referral, Monte Carlo, budgets | `analyze.json` |
| cells | leaf cells drawn with klayout.db: Magic + KLayout DRC, Netgen LVS, extracted benches over tt/ss/ff × −40/85 °C | `cells/<cell>.json` |
| sar | SAR controller (gate-level Verilog, Icarus all-code test, ngspice non-overlap with the real switch cells, power) | `sar.json` |
| tile | common-centroid arrays with dummy rings, routing, GDS/SPICE/LEF per cell, Verilog-A of the DAC, DRC/LVS | `tile.json` |
| verify | the compiler's own layout check (rings, shields, centroids, comparator-input layers); `--gds` for an edited GDS | `verify.json` |
| extract | the loop: extract, read C_p,in, group weights and the CS plates' precharged parasitics, re-solve (4.2)/(4.3), re-size each coarse group's unit length, regenerate; then the code transitions at all coarse/fine carries at transistor level (tt, 27 °C) and V_REF,LSB re-solved from them (~45 min); linearity, Monte Carlo | `extract.json` |
| sim | transistor-level conversions of the whole ADC from the extracted views | `sim.json` |
| datasheet | `datasheet.md` / `.html` from the stage results | |
| plants | planted faults on the build's views, each must be caught for its own reason | `plants.json` |
| check | every line of the run against its limit and the unmet list; non-zero exit when the gate fails (`--plant cu-cs-scale=1.03`: the linearity lines with a mis-scaled C_u,cs) | `check.json` |
| signoff (= all) | every stage above in order, each to its end (a crash is a failing line, `stages.json`), then check | |

Each stage writes `build/<config>/<stage>.json` and `<stage>.md`; every spec line carries value,
limit, margin and pass/fail, and the stage exits non-zero when a check fails.

## Layout
- `silt_array/tech/` technology objects (sky130A; rules parsed from the kit's KLayout and Magic decks)
- `silt_array/analysis/` hand analysis, behavioural model, linearity, Monte Carlo
- `silt_array/cells/` leaf-cell generators (layout + the netlist it must match) and their benches
- `silt_array/tiler/` placement, routing, assembly; `silt_array/views/` LEF and Verilog-A
- `silt_array/verify/`, `silt_array/extract/` DRC, LVS, layout check, extraction and the loop
- `silt_array/sim/` full-ADC ngspice benches; `silt_array/sar/` SAR controller
- `silt_array/datasheet/` datasheet and the specification check
- `configs/` configurations with their specification tables; `docs/spec/` specification reviews;
  `docs/datasheets/` the committed datasheet of the signed-off configuration
