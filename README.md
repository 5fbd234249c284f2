# nssar

nssar is a second-order noise-shaping SAR ADC hard macro on IHP SG13G2. It gives 14-bit words at
2 MS/s for a 125 kHz band (an oversampling ratio of 8), from a 1.0 V peak differential input, with a
32 MHz clock, a 10 uA reference current and one 1.08 to 1.32 V supply. An 8-bit SAR quantizes the
input, and its residue is integrated twice by capacitor stacking with dynamic flipped-voltage-follower
buffers, so no closed-loop amplifier sets the noise transfer function. The design is described in
[doc/datasheet.rst](doc/datasheet.rst).

```
 vinp -200R-> dac P --top_p--[C_o1 | C_e2]--p_cmp--+
                 ^                                  +--> comparator --cmp--> nssar_ctrl --> dout, dvalid, ready
 vinn -200R-> dac N --top_n--[C_o2 | C_e1]--n_cmp--+         ^                   |
                 ^                                            clk_cmp             | phases and switch drivers
                 +----- dp, dn, term ---------------------------------------------+
        BF1 reads p_cmp - n_top and writes C_e1 (odd frame), then the mirror image (even frame)
        BF2 reads p_cmp - n_cmp and writes C_e2 (odd frame), then the mirror image (even frame)
        bias: iref -> tail bias lines, VCM from a replica follower
```

## Results

Every figure below comes from a transistor-level simulation of the schematic with estimated wire
loads (no layout is drawn yet), run with `signoff sim` on the deck named in the table.

| Row | Limit | typ_1p20V_27C | ss_1p08V_m40C | ff_1p32V_85C | Bench |
|---|---|---|---|---|---|
| bf1_gain | at least 0.90 | 0.966 | 0.972 | 0.927 | bf1 |
| bf1_supply_step | at most 0.3% | 0.033% | 0.205% | 0.625% (missed) | bf1 |
| bf1_stability | at least 45 deg | 69.0 | 69.1 | 68.3 | bf1 |
| bf1_settling | at most 60 ns at ss | | 46.6 | | bf1_settle |
| bf2_stability | at least 45 deg | 55.4 | 69.3 | 50.4 | bf2 |
| bias_startup | at most 2 us | 0.69 | 0.74 | 0.62 | bias |

These block figures were made with `signoff sim signoff/nssar.toml BENCH --corner CORNER --samples 0`
on the schematic. The whole-circuit rows (sine_typical, power, dc_gain, dc_codes) and the mismatch
row bf1_gain_matching are measured by `signoff run` in CI, whose report is
`build/signoff/nssar/report.json`.

The whole circuit converts on transistors at every corner (dc bench: gain error 0.175% at typical
and 0.017% at ff, code error under 0.5 LSB), but a sine at typical makes the words swing at fs/2 by
up to 12.7 LSB, so sine_typical is not met yet (see [doc/failures.rst](doc/failures.rst)).

The rows that are not met or not built yet stand in [signoff/pending](signoff/pending) with their
reasons. The numpy model, the calibration sequence, the logic bench, the OpenROAD flow and the drawn
BF1 core are later parts.

## Set-up and use

The project needs the tools of this machine kind: ngspice with the IHP SG13G2 PDK under
`$PDK_ROOT`, Icarus Verilog and `signoff`, the sign-off command. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

Run a typical conversion (the sine bench at typical: reset, 16 words, their errors and the supply
power by block, about 8 minutes of one core):

```
make typical
```

Pass the tests (installs the packages it uses, then runs the unit tests, the controller testbench,
the co-simulation smoke test and `signoff run` on every configuration in `signoff/`):

```
bash .ci/run
```

| target | what it does |
|---|---|
| `make tables` | gm/ID, gm/gds, fT, switch and inverter tables at the three corners into `build/tables` |
| `make rtl` | compiles the controller for d_cosim |
| `make rtl-test` | self-checking controller testbench in Icarus |
| `make smoke` | the controller in ngspice through d_cosim |
| `make pytest` | unit tests of the measurement code |
| `make layout` | draws the BF1 core into `build/gds/bf1.gds` |
| `make pictures` | renders `doc/bf1_layout.png` from the drawn core |
| `make signoff` | `signoff run` on `signoff/nssar_bf1.toml` (the drawn core) and `signoff/nssar.toml` |
| `make tolerance-check` | a frame with forced decisions at the benches' tolerances and at the reference ones |
| `make design-benches` | the benches that gate no row, at the three corners |
| `make test` | tables, controller, layout, unit tests, controller testbench, smoke test and signoff: the test command of CI |
