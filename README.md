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

Every figure below comes from a transistor-level simulation of the schematic, from the clean-clone
`bash .ci/run` of this design (its report is `build/signoff/nssar/report.json`), unless the table
says otherwise. BF1 is drawn, and `signoff/nssar_bf1.toml` holds its gain on the extracted layout,
but the other rows and the whole circuit still simulate the BF1 schematic (see below).

| Row | Limit | typ_1p20V_27C | ss_1p08V_m40C | ff_1p32V_85C | Bench |
|---|---|---|---|---|---|
| bf1_gain | at least 0.90 | 0.979 | 0.981 | 0.959 | bf1 |
| bf1_gain, extracted core | at least 0.90 | 0.980 | 0.983 | 0.965 | bf1_drawn |
| bf1_gain_matching (sigma/mean, 30 seeds) | at most 0.667% | 0.017% | | | bf1 |
| bf1_supply_step | at most 0.3% | 0.020% | 0.054% | 0.466% (missed) | bf1 |
| bf1_stability | at least 45 deg | 64.5 | 69.6 | 63.2 | bf1 |
| bf1_settling | at most 60 ns at ss | | 32.4 | | bf1_settle |
| bf2_stability | at least 45 deg | 55.5 | 73.7 | 47.9 | bf2 |
| bias_startup | at most 2 us | 1.03 | 0.95 | 1.07 | bias |
| dc_gain | at most 0.5% | 0.195% | 0.301% | 0.289% | dc |
| dc_codes | at most 3 LSB | 0.17 | 0.24 | 0.14 | dc |
| sine_typical | at most 3 LSB | 2.00 | | | sine |
| power | at most 150 uW | 73.4 | | | sine |
| flow_routing, router violations (see below) | at most 0 | 0 | | | flow |
| flow_setup, worse of the slow and fast libraries (see below) | at least 0 ns | 2.933 | | | flow |
| flow_hold, worse of the slow and fast libraries (see below) | at least 0 ns | 0.106 | | | flow |

The extracted gain comes from the `signoff run` of `signoff/nssar_bf1.toml` in the same CI run. The
flip bench (the difference between the two flip states of the comparator threshold and of each
integrator's error) is a design bench; its figures are in [doc/datasheet.rst](doc/datasheet.rst).

Every word of a -1 dBFS sine now lands within 2.0 LSB of the sampled input. Two causes of the
earlier swing at fs/2 were found and removed ([doc/failures.rst](doc/failures.rst)): the benches'
relaxed simulator tolerance decided the comparator wrongly on inputs of up to 0.7 LSB, and the
buffers' enable charge reached the floating nodes that they read. The followers now start a cycle
ahead of the write with their gates parked at VCM. The power splits into 9.9 uW for the DACs,
4.0 uW for the comparator, 26.3 uW for BF1 (97 uA during integration), 13.4 uW for BF2, 12.4 uW for
the bias tree, 3.5 uW for the phases and 4.0 uW at the reference pin (sine bench, typ_1p20V_27C).

The flow rows come from `make flow` on the routed controller with the flow's extraction, not from
the CI run ([doc/datasheet.rst](doc/datasheet.rst), controller implementation). The controller with
its calibration takes 21267 um^2 of cells and 155.8 uW at typical and 32 MHz in normal operation
(251.8 uW in calibration), from the routed netlist's own simulated activity. That is on top of the
power row and about three times the controller's budget of 50 uW.

The rows and parts that are not met or not built yet stand in [signoff/pending](signoff/pending)
with their reasons: the numpy model, the calibration on transistors, the controller's power and area, the supply
step at ff on the schematic, the loop fit of the sine words, the flip and droop goals, and the whole
circuit on the extracted core, whose routing still makes the two flip states differ.

## Set-up and use

The project needs the tools of this machine kind: ngspice with the IHP SG13G2 PDK under
`$PDK_ROOT`, Icarus Verilog, OpenROAD, yosys and KLayout with the stock OpenROAD flow under
`$FLOW_HOME`, and `signoff`, the sign-off command. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

Run a typical conversion (the sine bench at typical: reset, 16 words, their errors and the supply
power by block, about 10 minutes of one core):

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
| `make logic` | logic bench against the calibration vectors and the reset test, in Icarus |
| `make logic-vectors` | rewrites the logic bench vectors from the controller reference |
| `make rtl-baseline` | the controller with `cal_skip` high against its version before the calibration, cycle for cycle |
| `make rtl-synth` | generic yosys synthesis of the controller and its cell count |
| `make pytest` | unit tests of the measurement code |
| `make layout` | draws the BF1 core into `build/gds/bf1.gds` |
| `make pictures` | renders `doc/bf1_layout.png` from the drawn core |
| `make signoff` | `signoff run` on `signoff/nssar_bf1.toml` (the drawn core) and `signoff/nssar.toml` |
| `make tolerance-check` | a frame with forced decisions and a free-running five-word sine segment, each at the benches' tolerances and at the reference ones |
| `make design-benches` | the benches that gate no row, at the three corners |
| `make crossings` | each block's shortest bench at the crossed corners (about 8 minutes on 2 cores), its table into the datasheet |
| `make flow` | the controller through the stock OpenROAD flow, timed at the slow and fast cell libraries with a 5% derate, and its power from the routed netlist's simulated activity (about 5 minutes on 2 cores) |
| `make mismatch` | comparator offset and flip differences over 30 mismatch seeds at typical (about 6 hours on 2 cores), their spread into the datasheet |
| `make test` | tables, controller, layout, unit tests, controller testbench, smoke test and signoff: the test command of CI |
