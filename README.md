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
each corner, from the last clean-clone `bash .ci/run` of this design (reports in
`build/signoff/*/report.json`, values in `build/signoff/*/spec/values.csv`).
`tools/performance.py` writes it, and the same table with the curves is in
[doc/datasheet.rst](doc/datasheet.rst). Transistor rows simulate the schematic, with the drawn BF1
core's gain also on its extracted layout (`signoff/nssar_bf1.toml`); model rows take their parameters
from block runs at the same corner.

<!-- begin performance -->
<!-- end performance -->

The rows and parts that are not met or not built yet stand in [signoff/pending](signoff/pending)
with their reasons, and the design failures and the attempts behind them in
[doc/failures.rst](doc/failures.rst).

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
| `make couplings` | extracts the drawn core and lists the couplings of its flip nets beside their images under the flip |
| `make pictures` | renders `doc/bf1_layout.png` from the drawn core, and the datasheet's curves (BF1 settling at ss, the model's spectrum and SNDR against input; needs matplotlib) |
| `make signoff` | `signoff run` on `signoff/nssar_bf1.toml` (the drawn core) and `signoff/nssar.toml` |
| `make tolerance-check` | a frame with forced decisions and a free-running five-word sine segment, each at the benches' tolerances and at the reference ones |
| `make design-benches` | the benches that gate no row, at the three corners |
| `make crossings` | each block's shortest bench at the crossed corners (about 8 minutes on 2 cores), its table into the datasheet |
| `make model` | the numpy model with its block runs at the three corners and both supplies |
| `make sndr128` | 128 words of the whole circuit at typical on transistors and their SNDR, into the datasheet (about 2 hours of one core) |
| `make flow` | the controller through the stock OpenROAD flow, timed at the slow and fast cell libraries with a 5% derate, and its power from the routed netlist's simulated activity (about 5 minutes on 2 cores) |
| `make mismatch` | comparator offset and flip differences over 30 mismatch seeds at typical (about 6 hours on 2 cores), their spread into the datasheet |
| `make test` | tables, controller, layout, unit tests, controller testbench, smoke test and signoff: the test command of CI |
