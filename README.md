# Wolmark

Upset-immune 3.3 V standard cells for IHP SG13G2 thick-oxide rows. The hardened
gates follow the dual-rail SEU immune logic family of Canaris ("An SEU Immune
Logic Family"), ported to the kit's sg13_hv_nmos and sg13_hv_pmos devices. Each
gate takes its inputs twice: PIN-type inputs drive only p-devices and NIN-type
inputs only n-devices, and weak feedback devices hold each output against a
strike on the other rail.

Every cell is built from source: a Python schematic in `cells/`, a layout from
the klayout.db generators in `tech/` on the row template of `wolmark/template.py`
(described in `doc/template.rst`), and views (CDL, LEF, Verilog) written by
`wolmark.views`. Nothing generated from layout (GDS, extraction, waveforms) is
committed.

## Cells

| cell | ports | function | devices | layout |
|---|---|---|---|---|
| HINV_1 | PIN NIN POUT NOUT | POUT = NOUT = !A on legal inputs (PIN = NIN = A) | 4 | klayout.db fallback generator |
| HTAP_1 | VDD VSS | ntap and ptap rings only | 0 | klayout.db fallback generator |

HINV_1's sizes are provisional until the strong/weak ratio study.

## Set-up

The build needs the IHP SG13G2 kit under `$PDK_ROOT` and Python 3.11 with the
packages in `requirements.txt`. The Makefile sets `PDK=ihp-sg13g2` for every
target, because ngspice and the kit's scripts read it.

    make        # build every listed cell's GDS, CDL, LEF and Verilog under build/
    make test   # pytest on our code, then the build, then signoff run signoff/wolmark.toml

`make study-load-strike` runs the load study of the design review on the
extracted HINV_1 at both CI corners.

`make views` copies the freshly built LEF and Verilog over the committed files
in `lef/` and `verilog/`, which sign-off holds equal to a rebuild. The lclayout
venv (`build/lclayout-venv`, lclayout 0.0.18 with klayout 0.29.12) is created
on first use, because lclayout stops with the newer klayout that the kit's DRC
needs. `make` also draws HINV_1 with lclayout through the same post-pass into
`build/trial`, as a standing trial of our lclayout technology file.

## Sign-off

Sign-off is the `signoff` command installed on the machine; the project needs
it and configures it in `signoff/wolmark.toml`. Only a run whose last line is
SIGNOFF PASS is signed off. Until then, every unmet item is a row of
`signoff/pending`, which CI prints after each run. `signoff/wolmark.limits.toml`
and `signoff/pending` are locked copies of the specification's files. The
limits are never edited, and pending rows are only dropped or narrowed as items
are met (or added with a reason starting with 'tool:').

CI runs `.ci/run`, which installs what it uses, runs `make test` and prints the
pending list.

## Layout

| path | holds |
|---|---|
| wolmark/ | template, schematic loader, view writers |
| cells/ | one schematic module per cell |
| tech/ | lclayout technology file, post-pass, fallback generator |
| lef/, verilog/ | committed generated views |
| signoff/ | sign-off configuration, locked limits and pending list |
| doc/ | template, design review |
| tests/ | pytest; tests/cases/ our own inputs, tests/fixtures/ files from elsewhere, tests/faults/ planted-fault patches |
