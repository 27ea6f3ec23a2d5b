# bierate

bierate is a receiver lane IP for the IHP SG13G2 process. It takes 5.4, 2.7 or 1.62 Gb/s NRZ from a
pair of pads to a 40-bit word. The data path is HBT current-mode logic at 2.5 V, and bias, charge
pumps, the deserializer and the word clocks are 1.2 V CMOS. One four-stage differential HBT ring
covers all three rates at half rate, because each delay cell switches one of three rppd loads onto its
output nodes. A half-rate linear (Hogge) detector retimes the data and steers the phase loop.

```
PADP/PADN -> rx_pad -> ctle -> ctle -> pd_hogge -> demux_cml x2 -> cml2cmos x4 -> des_1to5 x4 -> DES[19:0]
                                          |  ^ CK                ^ CK2I, CK2Q       ^ CK2 (CMOS), WCLK
                                       X,Y v  |                   |
                                     cp_hogge -> loop_filter -> vco_bias -> vco_ring -> clk_buf -> div_cml2 -> cml2cmos -> div_cmos
REFCLK -> pfd -> cp_pfd ------------------^           bias_gen and band_drv feed the CML blocks      DIVCLK, WCLK, RCLK <-'
```

## Results

Every figure here comes from a schematic simulation in ngspice with the kit's models (no block is
drawn yet). The lane figures come from `signoff sim signoff/bierate.toml lane --corner CORNER` on
commit 434fdb2, one run a corner. A lane run counts 153 bits after 32 bits of settling, which proves
no low error rate.

The lane runs on commit 434fdb2 had not finished when this revision was written, so no lane
figure is given here. `signoff/pending` lists the lane rows as unmet.

The datasheet (`doc/datasheet.rst`) has the block figures at every corner, and the design notes are in `doc/notes/`.

The model, the IBIS-AMI library, the IBIS file, the logic, the phase-offset, divider and
frequency-detector benches and the drawn ring are not built yet. `signoff/pending` lists every row that is not met, with its reason.

## Quick start

You need the machine's own tools: ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`,
the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff` means signed off.
`SIGNOFF OPEN` means that every miss is listed in `signoff/pending`.

Run the lane at the typical corner, which prints the error count and the eye:

```
python3 -m pip install -r requirements.txt && make && make lane CORNER=tt
```

Run the tests:

```
python3 -m pip install -r requirements.txt && make test
```

`make signoff` runs every bench at every corner, as CI does.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block |
| `benches/` | ngspice testbenches, the lane script and its measurement library (`lanelib`) |
| `channel/` | the channel model and its generator |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the list of open items |
| `tests/` | tests of the measurement code, the channel and the transmitter |
| `doc/` | datasheet, design review, design notes and plots |

## Packages

The tests and scripts use numpy, scipy, matplotlib and pytest from PyPI, pinned in `requirements.txt`.
