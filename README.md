# intime7

intime7 characterises the ASAP7 R-flavour sequential cells in ngspice and writes their timing views. Every cell is simulated from the kit's own extracted netlist (`$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp`) through the compiled BSIM-CMG model `bsimcmg.osdi`, at the kit's TT, FF and SS model corners. Units, thresholds, corners and table templates are read from the headers of the flow's sequential RVT Liberty files in `$FLOW_HOME/platforms/asap7/lib/NLDM/`, and every number in a written view comes from the project's own ngspice runs.

Every table value is measured from two starts and the larger is written: a settled cell, idle for milliseconds, and an active cell, whose every node is carried out of 64 cycles of a 310 ps clock. A check that starts with an asynchronous pin asserted (recovery, removal and the arcs of SETN with RESETN low) is also measured after 64 cycles with that pin held asserted, and the largest of the three is written. `intime7 history` holds that pair to longer and shorter histories of the cell (`doc/history.rst`).

## Set-up

| Command | What it does |
|---|---|
| `make library` | installs the package and characterises every described target cell at the three corners with the local cores |
| `make test` | installs the package and runs the tests on two pytest workers |

`make library` builds what exists and prints which target cells have no description yet. The written Liberty goes to `liberty/CORNER/CELL.lib`, and the plots of every constraint and pulse-width search to `build/plots/`. A long command shows a progress bar on a terminal and otherwise prints one line as each table is finished, with the points done, the ngspice runs, the time taken and an estimate of the time left.

## Tools

The project needs these tools on the PATH. A missing tool stops a run with a message that names it.

| Tool | Use |
|---|---|
| ngspice (with OSDI) | every simulation |
| OpenSTA (`sta`) | reads every written Liberty file |
| Yosys | reads and maps with the written libraries |
| Icarus Verilog | plays back the Verilog models |
| `signoff` | the project's sign-off: `signoff run signoff/fresh.toml` |

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`, which `intime7 pending` prints.

## Cells

The requested cells were checked against the kit netlist. The kit has no cell named ASYNC_DFFHx1. Its only rising-edge flop with asynchronous set and reset is DFFASRHQNx1_ASAP7_75t_R, which stands in its place and is reported under its kit name.

| Requested | Kit cell | Status |
|---|---|---|
| DFFHQNx1 | DFFHQNx1_ASAP7_75t_R | characterised at tt, ff and ss. OpenSTA reads only the last `min_pulse_width` group of a pin, and the clock's pulse widths are written only in groups with `when`, so OpenSTA checks only the widths with D low |
| DFFLQx4 | DFFLQx4_ASAP7_75t_R | characterised at tt, ff and ss. OpenSTA reads only the last `min_pulse_width` group of a pin, and the clock's pulse widths are written only in groups with `when`, so OpenSTA checks only the widths with D low |
| DHLx1 | DHLx1_ASAP7_75t_R | characterised at tt, ff and ss. OpenSTA reads only the last `min_pulse_width` group of a pin, and the clock's high pulse width is written only in groups with `when`, so OpenSTA checks only the width with D low |
| ICGx2 | ICGx2_ASAP7_75t_R | characterised at tt, ff and ss. Four enable checks at ss are left out while they miss their unseen point |
| SDFHx2 | SDFHx2_ASAP7_75t_R | characterised at tt, ff and ss. The hold of SE rising without `when` is left out at tt and ss while it misses its unseen point. Every low pulse of CLK at tt is left out too, because the low pulse of a stored 1 misses its unseen point and OpenSTA would otherwise take a narrower group |
| ASYNC_DFFHx1 | DFFASRHQNx1_ASAP7_75t_R | characterised at tt, ff and ss. The ff library stands on `signoff/pending` until it is rebuilt. Its recovery and removal tables and SETN's arcs over RESETN low hold the larger of the settled and active starts only, which the second implementation read 2.81 to 3.33 ps optimistic for the recovery of RESETN at slow releases. It writes no `min_pulse_width` group without `when`, so OpenSTA checks only the last group with `when` of each pin |

The reference manual is in `doc/`.
