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

The table holds every row of the specification at the three locked corners, with the worst value at
each corner, from the last clean-clone `bash .ci/run` that finished (reports in
`build/signoff/*/report.json`, values in `build/signoff/*/spec/values.csv`).
`tools/performance.py` writes it, headed by the commit and end time of the run, and the same table
with the curves is in [doc/datasheet.rst](doc/datasheet.rst). In `signoff/nssar.toml` every BF row,
the whole-circuit benches and the model's block runs simulate both drawn cores, BF1 and BF2, from
their extracted layouts, beside the schematics of the DAC, the comparator, the bias tree and the
phases ("extracted cores"). The stability rows break the loop in the schematic halves, and the drawn
cores' own configurations (`signoff/nssar_bf1.toml`, `signoff/nssar_bf2.toml`) simulate each core
alone from its layout ("extracted layout"). Model rows take their parameters from block runs at the
same corner.

<!-- begin performance -->
From the run of commit `b66b0ee` that ended 2026-12-22 22:13 UTC.

| Row | Limit | typ_1p20V_27C | ss_1p08V_m40C | ff_1p32V_85C | Source | Status |
|---|---|---|---|---|---|---|
| bf1_gain | at least 0.9 V/V | 0.9788 | 0.9809 | 0.9658 | extracted cores and extracted layout | met |
| bf1_gain_matching | at most 0.00667 | 0.0003157 |  |  | extracted cores | met |
| bf1_supply_step | at most 0.3 % | 0.01441 | 0.07302 | 0.05716 | extracted cores | met |
| bf1_settling | at most 60 ns |  | 48.76 |  | extracted cores | met |
| bf1_stability | at least 45 deg | 66.14 | 70.85 | 63.21 | schematic | met |
| bf2_stability | at least 45 deg | 56.51 | 58.01 | 49.67 | extracted layout and schematic | met |
| bias_startup | at most 2 us | 0.9165 | 1.5 | 1.423 | schematic | met |
| dc_gain | at most 0.5 % | 0.0391 | 0.1211 | 0.0312 | extracted cores | met |
| dc_codes | at most 3 LSB | 0.25 | 0.3843 | 0.1402 | extracted cores | met |
| sine_typical | at most 3 LSB | 1.736 |  |  | extracted cores | met |
| power | at most 150 uW | 173.4 |  |  | extracted cores | missed (pending) |
| model_gain_agreement | at most 0.3 % | 0.0055 | 0.014 | 0.0047 | model (block runs on the extracted cores) | met |
| calibrated_weights | at most 0.1 LSB | 0.02435 |  |  | model (block runs on the extracted cores) | met |
| sndr | at least 72 dB | 76.13 | 77.22 | 75.32 | model (block runs on the extracted cores) | met |
| sndr_stretch | at least 78 dB | 76.13 | 77.22 | 75.32 | model (block runs on the extracted cores) | missed (stretch) |
| logic_bench | at most 0 | 0 |  |  | RTL and flow | met |
| logic_reset | at most 0 | 0 |  |  | RTL and flow | met |
| flow_routing | at most 0 | 0 |  |  | RTL and flow | met |
| flow_setup | at least 0 ns | 3.036 |  |  | RTL and flow | met |
| flow_hold | at least 0 ns | 0.1214 |  |  | RTL and flow | met |
<!-- end performance -->

The power row holds the whole macro: the sine bench adds the controller's power, from the routed
netlist at the kit's typical cell library with the run's own words replayed through it, to the analog
pins, and prints both shares. In the run above the macro drew 173.4 uW, 82.1 uW of analog pins and
91.3 uW of controller, so the row is missed, and `nssar:spec:power` in the pending list records it
with the controller's attempts.

The rows and parts that are not met or not built yet stand in [signoff/pending](signoff/pending)
with their reasons, and the design failures and the attempts behind them in
[doc/failures.rst](doc/failures.rst).

## Set-up and use

The project needs the tools of this machine kind: ngspice with the IHP SG13G2 PDK under
`$PDK_ROOT`, Icarus Verilog, OpenROAD, yosys and KLayout with the stock OpenROAD flow under
`$FLOW_HOME`, and `signoff`, the sign-off command. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

Run a typical conversion (the sine bench at typical: reset, 16 words, their errors and the supply
power by block with the controller's share, about 10 minutes of one core, with the controller's flow
on 2 more cores for about 3 minutes beside it):

```
make typical
```

Pass the tests (installs the packages it uses, then runs the unit tests, the controller testbench,
the co-simulation smoke test and `signoff run` on every configuration in `signoff/`, and prints its
wall and CPU time at the end):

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
| `make rtl-baseline` | the controller with `cal_skip` high against its version before the calibration, cycle for cycle, with that version's buffer controls started a cycle later |
| `make rtl-synth` | generic yosys synthesis of the controller and its cell count |
| `make pytest` | unit tests of the measurement code |
| `make layout` | draws the BF1 and BF2 cores into `build/gds/bf1.gds` and `build/gds/bf2.gds` |
| `make couplings` | extracts the drawn cores and lists the couplings of their flip nets beside their images under the flip |
| `make pictures` | renders `doc/bf1_layout.png` and `doc/bf2_layout.png` from the drawn cores, and the datasheet's curves (BF1 settling at ss, the model's spectrum and SNDR against input; needs matplotlib) |
| `make signoff` | `signoff run` on `signoff/nssar_bf1.toml` and `signoff/nssar_bf2.toml` (the drawn cores) and `signoff/nssar.toml` |
| `make tolerance-check` | a frame with forced decisions and a free-running five-word sine segment, each at the benches' tolerances and at the reference ones |
| `make design-benches` | the design benches (comparator, dac_track, stack_step, bf1_hold, flip and cal_window) at the three corners; stops at the first that fails |
| `make dc-windows` | the dc bench with 16 words at +0.5 and -0.5 of full scale at the three corners side by side, its gain error over every 8-word window (about 30 minutes on 8 cores); CI judges these windows at ss_1p08V_m40C only |
| `make crossings` | each block's shortest bench at the crossed corners (about 12 minutes on 2 cores), its table into the datasheet |
| `make model` | the numpy model with its block runs at the three corners and both supplies |
| `make sndr128` | 128 words of the whole circuit at typical on transistors and their SNDR, into the datasheet (about 2 hours of one core) |
| `make flow` | the controller through the stock OpenROAD flow, timed at the slow and fast cell libraries with a 5% derate, and its power from the routed netlist's simulated activity (about 5 minutes on 2 cores) |
| `make mismatch` | comparator offset and flip differences over 30 mismatch seeds at typical (about 80 minutes on 8 cores), their spread into the datasheet |
| `make test` | tables, controller, layout, unit tests, controller testbench, smoke test and signoff: the test command of CI |
