# mitigate-tempco

Analog blocks on the open ihp-sg13g2 kit whose bias points sit where the kit's MOSFETs lose their
temperature dependence: the zero-temperature-coefficient (ZTC) point of the drain current and the
GZTC point of the transconductance. The first block is `ztc_iref`, a self-biased 5 uA ZTC current
reference at 1.2 V with a 5-bit resistor trim. The Python package `ztc` (command `ztc`) finds the
ZTC and GZTC points from the kit's models and sizes devices and matched pairs from them. Beside the
reference stand an eFuse read path (`efuse_read`), a GZTC-biased second-order gm-C low-pass of
1 MHz (`gmc_filter`) and a 16 x 16 NOR ROM with its bitline sense path (`rom_sense`), each signed
off after extraction.

## Setting up

    make          # installs the Python packages into .venv, then runs the main job
    make check    # the unit tests and every check, as .ci/run runs them

`make` installs the sizing tool into `.venv`, so the command is `.venv/bin/ztc`. Both commands need
`PYTHON_EXE` set to a Python interpreter that has KLayout's `klayout` module, and stop with a message
when it is unset or cannot import `klayout.db`.

## Commands

| command | does |
|---|---|
| `make` | runs the sizing tool on the kit (`make kit`), writes every cell's netlist (from xschem, or for the ROM from its pattern file) and layout, and prints the figures of every bench with `signoff sim` |
| `make kit` | `ztc characterise`, `ztc extract`, `ztc pelgrom` and `ztc report` for both devices, five corners and five sizes; writes `build/report/ztc_sg13g2.md` and what `ztc pair` and `ztc mirror` read |
| `make bench` | the wall time of the full characterise table through the process pool against a serial loop |
| `make views` | the schematics and layouts of the datasheets and the reference's curves, from the build |
| `make rulemeter` | the rule meter (LU.b and the wide-metal spacing rules) on every layout that is built |
| `make check` | the unit tests, every netlist and layout from source, the rule meter on every layout, `signoff run` on every configured block, then the open items in `signoff/pending` |

`.ci/run` installs what the project needs and runs `make check`; it also passes with an empty HOME.

## Required tools

These come with the machine and are not installed by the project: ngspice, xschem, Magic, KLayout,
netgen, the ihp-sg13g2 kit under `PDK_ROOT` (default `/opt/pdk`), a Python with the `klayout` module
named by `PYTHON_EXE`, and `signoff`. The Python packages go into `.venv` from `requirements.txt`.

`signoff` is the project's sign-off. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending` with its reason, and it is not a
sign-off.

## Layout of the repository

| folder | holds |
|---|---|
| `ztc/` | the sizing tool |
| `cells/ztc_iref/` | xschem schematic and symbol, Magic device script, KLayout placer |
| `cells/efuse_read/` | xschem schematic and symbol of the eFuse read path, which places `ztc_iref/ztc_iref.sym`, Magic device script and KLayout placer |
| `cells/gmc_filter/` | xschem schematic and symbol of the gm-C filter, Magic device script and KLayout placer |
| `cells/rom_sense/` | the ROM's pattern file, the script that writes its netlist from it, the bitcell drawing and the placer |
| `benches/` | ngspice benches of every cell that print the figures of the specification, with the gm-C trim search as an ngspice script and the ROM's comparison as a post script |
| `layout/` | shared layout helpers, the rule meter and its own KLayout deck (`layout/rules/`) |
| `signoff/` | configuration, the locked limits, the pending list |
| `tests/` | pytest tests, `cases/` (own inputs) and `faults/` (planted test bugs) |
| `doc/` | design notes and the design review table |
