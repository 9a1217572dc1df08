# nosleak pixel column

A pixel column for moonlight imaging with an amorphous-selenium film, in IHP
SG13G2 on sg13_hv devices at 3.0 to 3.6 V and 0 to 70 C. Each pixel resets
through two NMOS in series whose middle node X is held at VHOLD, about 0.12 V
above the reset level, so the device facing the integration node is cut off
at a negative gate-source voltage and the node leaks at least five times less
than a plain 3T pixel. A PMOS follower drives the column line, clamp-and-sample
CDS on cap_cmim samples the signal and reset levels, and a two-stage Miller
buffer drives 2 pF. The column powers down between reads, except the hold and
clip references. A SystemVerilog sequencer times each read.

```
 a-Se film -> PIX[3:0] -> pixtile (4 pixels) -> COL -> cds -> Y -> ota (unity gain) -> VOUT (2 pF)
                 ^ RSTN RSTS HOLD SELB [3:0]       ^ colload (3 uA load, anti-eclipse)
 seq (SystemVerilog, 1.2 V) -> drivers (level shifters to VDD) -> EN CLAMP SAMPLE BOT ECL
                                               bias (VBP VBN VECL, VCLAMP follower), gated by EN
                                               holdref (VHOLD, VCLIP), always on
```

## Results

The table below is signoff's spec/table.md from RESULTS_RUN. Every figure
is from the schematic (no block is drawn yet), with the kit's cparasitic as
estimated wire loads. A row marked missed is on the open list,
signoff/pending.

RESULTS_TABLE

Further figures, all schematic, are in the datasheet (doc/datasheet.rst).

## Commands

| Command | What it runs |
|---|---|
| `make frame` | the main job: the whole column with its sequencer, three reads at typical, and doc/frame_read.png |
| `make test` | the tests: unit tests, the sequencer testbench, `signoff run` on every configuration in signoff/, and the open list |

`make dark100ms` and `make lux-sweep` are long runs outside CI. Their results
are recorded in doc/runs/.

## Tools

The project needs `signoff`, the sign-off command installed on the machine,
and takes its verdict from it. Only a last line of SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every miss is on the open list, signoff/pending.
It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Verilator,
Yosys, OpenROAD with OpenROAD-flow-scripts ($FLOW_HOME), the IHP SG13G2 kit
($PDK_ROOT), Python 3 and GNU make. The frame plot needs matplotlib
(`python3 -m pip install matplotlib`).

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block |
| bench/ | ngspice decks, one a figure group; bench/long/ holds the long runs |
| rtl/ | sequencer, its d_cosim wrapper and its testbench |
| flow/ | the sequencer through the stock OpenROAD flow |
| ptc/ | linear-range measurement |
| signoff/ | sign-off configuration, the locked limits and the open list |
| doc/ | datasheet, design review, design failures and recorded runs |
