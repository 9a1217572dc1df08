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

The table below is signoff's spec/table.md from `signoff run
signoff/column.toml` in the CI run of commit 5144925 (26 minutes on 8 cores,
verdict SIGNOFF OPEN). Every analog figure is from the schematic (no block is
drawn yet), with the kit's cparasitic as estimated wire loads. The sequencer's
rows come from its Icarus testbench and the stock OpenROAD flow. The model's
row is not measured because the real-number model is not built yet, and
stands on the open list, signoff/pending, with every other open item.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Integration-node leakage of a single equal reset device sourced at the reset level, over that of the stacked reset; reset off, node at 1.0 V, 70 C, gmin at most 1e-15 S | at least 5 | 9.4549 | x | ss_cold temp=70 vdd=3.0 | 9.4549 | 46.16 | met on the schematic |
| Conversion gain at the column output | at least 12 | 23.716 | uV/e- | ss_cold | 23.716 | 26.879 | met on the schematic |
| Linear range at the column output, within 1% of the best-fit line | at least 0.8 | 1.0937 | V | ss_cold | 1.0937 | 1.0937 | met on the schematic |
| Buffer output settled within 1 mV after enable | at most 1.5 | 1.3406 | us | ss_cold | 1.3406 | 1.3406 | met on the schematic |
| Read noise, excluding the pixel's reset kT/C: an estimate from .noise plus the sampling capacitors' kT/C | at most 15 | 13.676 | e- | tt | 13.676 | 13.676 | met on the schematic |
| Active supply current | at most 150 | 91.211 | uA | tt | 91.211 | 91.211 | met on the schematic |
| Dark drift of the integration node over 100 ms at 70 C, from the model | at most 20 |  | mV |  |  |  | not measured (stretch) |
| Power-down supply current | at most 50 | 25.207 | nA | tt | 25.207 | 25.207 | met on the schematic (stretch) |
| Whole column with sequencer: read pixel's signal at the buffered output, per electron (typical) | at least 12, at most 107 | 25.678 | uV/e- | tt | 25.678 | 25.678 | met on the schematic |
| Whole column with sequencer: read pixel's signal at the buffered output, per electron (every corner) | at least 12, at most 107 | 24.223 | uV/e- | ss_cold | 24.223 | 27.004 | met on the schematic |
| Phase margin of the unity-gain buffer loop, driving 2 pF | at least 60 | 70.884 | deg | ff_hot | 70.884 | 72.526 | met on the schematic |
| Self-biased references, 1 us after enable and after a slow supply ramp, over their settled current (worst case) | at least 0.95 | 0.97944 | x | ss_cold | 0.97944 | 0.98966 | met on the schematic |
| Conversion gain at the column output, every mismatch sample (typical) | at least 12 | 24.807 | uV/e- | tt sample 1 | 24.807 | 25.611 | met on the schematic |
| Linear range at the column output, every mismatch sample (slow, 0 C, 3.0 V) | at least 0.8 | 0.96598 | V | ss_cold sample 6 | 0.96598 | 1.1002 | met on the schematic |
| Real-number model's conversion gain against the transistors' at the same corner | at most 3 |  | % |  |  |  | not measured |
| Sequencer self-checking bench and reset test in Icarus: failures and unknown outputs | at most 0 | 0 | count | tt | 0 | 0 | met |
| Sequencer through the stock OpenROAD flow on sg13g2_stdcell: routing violations | at most 0 | 0 | count | tt | 0 | 0 | met |
| Sequencer setup slack, worst of slow and fast corners, 5% derate | at least 0 | 38.659 | ns | tt | 38.659 | 38.659 | met |
| Sequencer hold slack, worst of slow and fast corners, 5% derate | at least 0 | 0.154 | ns | tt | 0.154 | 0.154 | met |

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
