# bierate

bierate is a receiver lane IP for the IHP SG13G2 process. It takes 5.4, 2.7 or 1.62 Gb/s NRZ from a
pair of pads to a 40-bit word. The data path is HBT current-mode logic at 2.5 V, and bias, charge
pumps, the deserializer and the word clocks are 1.2 V CMOS. One four-stage differential HBT ring
covers all three rates at half rate, because each delay cell switches one of three rppd loads onto its
output nodes. A half-rate linear (Hogge) detector retimes the data and steers the phase loop.
SystemVerilog control logic trains the lane, and a C++ lane model carries the jitter and lock figures.

## Results

Every figure here comes from one whole CI run (`.ci/run` on a clean clone of commit bd7ecdc, with the
lock beside it), unless a row says otherwise. The ring (`vco_ring`) is drawn, and every bench simulates
its extracted netlist. The other blocks are schematics with the kit's models, junction areas and estimated
wire loads. The lane figures come from the transistor lane in ngspice, one run a corner. A run counts 127
PRBS7 bits at 5.4 Gb/s after 32 bits of settling, which proves no low error rate.

| Lane at 5.4 Gb/s (extracted ring, other blocks schematic) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Wrong bits of counted bits | 0 of 127 | 0 of 127 | 0 of 127 | 0 of 127 | 0 of at least 127 |
| Eye width at the detector input (UI) | 0.733 | 0.708 | 0.696 | 0.729 | at least 0.6 |
| Eye height (mVppd) | 489 | 447 | 492 | 521 | at least 60 |
| Sampling margin (mV) | 244 | 219 | 246 | 261 | no row |
| Half-rate clock duty, corrector preset (%) | 50.99 | 50.80 | 50.88 | 50.92 | 47 to 53 |
| Energy (pJ/bit) | 14.9 | 12.4 | 12.5 | 18.1 | at most 20 at tt (stretch) |

| Block figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Ring margin at 0.81 / 1.35 / 2.7 GHz (%), extracted | 30.9 / 30.7 / 26.5 | 23.4 / 22.4 / 22.7 | 39.3 / 38.8 / 35.6 | 18.1 / 18.6 / 14.7 | at least 10 |
| Detector and pump offset at code 1, VCTL 0.35 / 0.85 V (ps) | -0.58 / -0.40 | -0.47 / -0.28 | -0.62 / -0.40 | -0.66 / -0.42 | within 10 |
| Corrector's residual duty error at +30 / -30 mV (point) | +0.002 / -0.249 | +0.006 / -0.330 | +0.026 / -0.302 | +0.032 / -0.320 | within 0.5 |
| Corrector's power (mW) | 0.65 | 0.56 | 0.57 | 0.76 | at most 0.8 |

With mismatch (ten samples at tt, bench `duty`) the half-rate clock's duty lies within 48.78 to 51.25%
(limit 47 to 53%). The detector and pump offset with mismatch at 5.4 Gb/s and code 1, the lowest code the
logic runs, lies within -8.14 to +1.76 ps over 20 samples at both ends of VCTL (limit within 10 ps). At
1.62 Gb/s, where the logic also runs code 1, samples fail the 10 ps limit, and the same 20 samples read
-21.74 to +8.95 ps with samples 3 and 11 outside it at both ends of VCTL (schematic blocks, `signoff sim`
of bench `pdcp` on commit 320be81).

The jitter and lock figures come from the C++ lane model of the same run (bench `blocks`), fed by the
block simulations of each corner, with the detector measured at each band's own bit rate and pump code
(code 1 at 5.4 Gb/s, 3 at 2.7 Gb/s and 1 at 1.62 Gb/s). The tolerance is an estimate at an error rate of
1e-9, assuming 0.02 UI rms random jitter, 10 ps of detector offset and 3% of duty error in their worst signs.

| Lane model | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Jitter transfer at 5.4 / 2.7 / 1.62 Gb/s (MHz) | 9.16 / 8.59 / 4.05 | 7.73 / 8.40 / 4.25 | 8.51 / 8.71 / 4.45 | 8.12 / 9.95 / 5.00 | 7 to 13, 7 to 13, 3.78 to 7.02 |
| Tolerance at 20 / 100 MHz, 5.4 Gb/s (UIpp) | 0.295 / 0.354 | 0.276 / 0.328 | 0.269 / 0.324 | 0.291 / 0.337 | at least 0.2 (0.3 stretch at 100 MHz) |
| Lock from reset, every rate (us) | 43.7 | 43.7 | 43.7 | 43.7 | at most 60 |

This revision is not a release. Its CI run ended `SIGNOFF OPEN` for `signoff/bierate.toml` and
`SIGNOFF PASS` for `signoff/ring.toml`. The thin-oxide stress bench's whole-lane operating point still
fails at 105 C under `signoff sim` (a continuation reached it outside signoff, see the pending row), the divider bench's 5.4 Gb/s run at the crossed corner ff_hot_low fails the same way, and
the IBIS file, the IBIS-AMI library and the logic's OpenROAD flow are not built yet. `signoff/pending`
lists each of them with its reason. The datasheet (`doc/datasheet.rst`) and the design notes
(`doc/notes/`) carry the detail.

The drawn ring has its own sign-off configuration, `signoff/ring.toml`, which runs the kit's DRC, LVS
and a capacitance extraction, simulates the extracted ring with its bias in the bench `ring_alone`, and
holds the P and N stage nodes' wiring within 5% of each other. The block is 15 277 um2 and carries
687.2 fF of extracted wiring, with its P and N stage nodes within 2.7%.

## Signal path

```
PADP/PADN -> rx_pad -> ctle -> ctle -> pd_hogge -> demux_cml x2 -> cml2cmos x4 -> des_1to5 x4 -> DES[19:0] -> rx_logic -> WORD[39:0]
                                          |  ^ CK                ^ CK2Q, CK2I       ^ CK2 (CMOS), WCLK
                                       X,Y v  |                   |
                                     cp_hogge -> loop_filter -> vco_bias -> vco_ring -> clk_buf -> div_cml2 -> cml2cmos -> div_cmos
                                                                                         ^   v
                                                                                          dcc
REFCLK -> pfd -> cp_pfd ------------------^           bias_gen and band_drv feed the CML blocks      DIVCLK, WCLK, RCLK <-'
```

The duty-cycle corrector `dcc` senses the half-rate clock at `clk_buf`'s output and draws a correction
current from `clk_buf`'s first stage, which holds the clock's duty against the HBT mismatch of the ring
and the buffer.

## Quick start

You need the machine's own tools: ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Verilator, Icarus
Verilog, g++, and `signoff`, the project's sign-off command. The ring's layout script needs a Python with
KLayout's module and the kit's KLayout PCells. `make` takes that Python from `$PYTHON_EXE` (by default
`/opt/eda/bin/python`), and `.ci/run` checks both before it builds. Only a last line of `SIGNOFF PASS` from
`signoff` means signed off. `SIGNOFF OPEN` means that every miss is listed in `signoff/pending`.

Run the lane at the typical corner, which prints the error count and the eye:

```
python3 -m pip install -r requirements.txt && make && make lane CORNER=tt
```

Run the tests:

```
python3 -m pip install -r requirements.txt && make test
```

`make signoff` runs every bench of `signoff/bierate.toml` at every corner, and `signoff run
signoff/ring.toml` checks the drawn ring. CI runs both. Whole CI runs on commits bd7ecdc and 9e1b573 took 48 and 39
minutes of wall time and 291 and 237 CPU minutes on 8 cores, so a machine with 2 cores needs about 2 to
2.4 hours, above the aim of 30 minutes (`doc/notes/lane_runtime.rst` gives each bench's cost). `make crossed` runs each block's shortest
bench at the crossed corners of `corners/crossed.toml`, outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block |
| `layout/` | the ring's KLayout script and its plotting script |
| `benches/` | ngspice testbenches, the lane and blocks script and its measurement library (`lanelib`) |
| `channel/` | the channel model and its generator |
| `model/` | the C++ lane model, its command line and unit tests |
| `rtl/` | the control logic in SystemVerilog |
| `tb/` | the logic's Verilator bench around the model, its lock runner and its Icarus reset test |
| `signoff/` | the sign-off configurations of the lane and the ring, the copies of the locked limits and the list of open items |
| `corners/` | the crossed-corner configuration for `make crossed` |
| `tests/` | tests of the measurement code, the channel and the model, and the planted faults |
| `doc/` | datasheet, design review, design notes and plots |

## Packages

The tests and scripts use numpy, scipy, matplotlib and pytest from PyPI, pinned in `requirements.txt`.
