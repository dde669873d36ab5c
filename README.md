# pigota

pigota is a fully differential two-stage Miller OTA on IHP SG13G2 (sg13_lv,
1.2 V) with a fast and a slow mode, for the 10-bit SAR ADC of a wearable
patch. The circuit is hand-written SPICE in spice/, sized by the script in
sizing/, with ngspice testbenches in benches/, the mode controller in rtl/,
its stock-flow script in flow/ctrl/ and the Verilog-A model in model/. The
datasheet is doc/datasheet.md.

## Required tools

The image provides ngspice, OpenVAF, Icarus Verilog, Yosys (read_slang
built in), OpenROAD with its ORFS flow under $FLOW_HOME, KLayout, Magic,
netgen, the ihp-sg13g2 PDK under $PDK_ROOT and `signoff`, the project's
sign-off command. `.ci/run` installs pytest and numpy into build/venv and
stops when a tool is missing.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last
line of `SIGNOFF OPEN` means that every failing item is listed in
signoff/pending, which CI prints.

## Test command

    make check

`make check` builds the model and runs the unit tests, then `signoff run` on
every configuration in signoff/, then prints signoff/pending. CI runs it
through `.ci/run`.

## Other targets

| Target | What it does |
|---|---|
| make size | Runs the sizing loop and writes spice/pigota_sizes.spice and sizing/history.csv |
| make test | Unit tests of the project's scripts |
| make ctrl | Logic bench and reset test of the mode controller |
| make ctrl-flow | Stock OpenROAD flow of the mode controller |
| make model | Compiles model/pigota.va with OpenVAF |
