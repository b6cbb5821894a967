# pipscint

pipscint is a 10-bit readout channel for one anode of a multi-anode
photomultiplier, in SKY130 at 1.8 V. It turns a 5 to 10 ns anode pulse of 1 to
100 photoelectrons (16 pC full scale at unity gain) into a code within 1 us.
The anode current enters a super common-gate current conveyor, whose common-gate
device M2 sits inside the loop of a common-source amplifier, so the anode sees a
low and resistive impedance with 10 to 50 pF of detector capacitance beside it.
M2's bias is returned at its drain by a matched source, and only the signal and
a small idle current reach one PMOS unit array that divides by 16 and applies
the 4-bit gain (1 + code/6). A gated integrator on a folded-cascode OTA collects
the charge on a 1.5 pF MIM capacitor, and a 10-bit top-plate-sampling MIM DAC
with a StrongARM comparator converts it by successive approximation against the
start level held at release. A beta-multiplier reference biases every block,
and the conversion control is synthesisable SystemVerilog, co-simulated in
ngspice through d_cosim.

```
                 I_P (no signal)                       vref (board)
                    |                                     |
 anode --+--[M2]--x-+--[gain mirror (6+code)/96]--sum--[integrator]--out--[DAC + StrongARM]--code[9:0]
         |    ^                    g[3:0]          |     C_INT 1.5 pF          |       ^
       C_DET [M1, Rc]                              |   start level --vhold-----+       |
        I_B sink                                cancel                        [pips_ctrl]
                 bias: [pips_reference] <- en              clk trig en gain -> logic
```

## 1. Results

The table below is copied from `spec/table.md` of `signoff run
signoff/pipscint.toml` in a clean-clone CI run of commit 149dc28 (2026-12-25,
signoff 1.6c). The conveyor and the gain mirror are simulated from their extracted
layout (Magic, capacitance only) and every other block from its schematic, at
the corners of the locked limits. The whole-channel rows run every analog block
on transistors with the logic in d_cosim. The drawn front end's own
configuration, `signoff/front_end.toml`, ends SIGNOFF PASS (zero DRC errors,
LVS match for both cells, front_end_gain within -2.33 to -0.71 % at every
corner). The status column reads "on the schematic" as signoff printed it,
although the conveyor and the gain mirror in these runs are extracted. Rows not
yet met are on the pending list (section 4).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| charge gain of conveyor and gain mirror at 8 pC, unity code, before trim, against 1/16 | at least -3, at most 3 | -2.329 | % | ss_hot | -2.329 | -0.71372 | met on the schematic |
| conveyor input impedance, largest magnitude from 1 kHz to 20 MHz | at most 200 | 170.27 | ohm | ss_cold cdet=10p | 76.031 | 170.27 | met on the schematic |
| conveyor loop phase margin (return ratio, not an open break) with 10 to 50 pF at the anode | at least 50 | 103.92 | deg | ss_hot cdet=50p | 103.92 | 121.77 | met on the schematic |
| smallest gain step between adjacent codes, as a share of the ideal step of 1/6 (every code monotonic) | at least 0.001 | 0.99992 |  | ff_cold | 0.99992 | 0.99997 | met on the schematic |
| six charges from zero to 16 pC: worst code residual from their straight-line fit | at most 2 | 1.8571 | LSB | tt | 1.8571 | 1.8571 | met on the schematic |
| 8 pC pulse, untrimmed: code above the zero-charge code against 8 pC at the typical scale (MIM corners alone move it by -12 % to +13 %) | at least -20, at most 20 | -13.533 | % | ss_hot | -13.533 | 13.197 | met on the schematic |
| enable to the end of the first conversion within 1 LSB of settled | at most 3 | 2.38 | us | tt | 2.38 | 2.38 | met on the schematic |
| enable to the end of the first conversion within 1 LSB of settled (stretch) | at most 1 | 2.38 | us | tt | 2.38 | 2.38 | missed on the schematic (stretch) |
| first conversion after enable, and after enable dropped during a conversion, against the settled code of the same charge | at most 1 | 1 | LSB | ss_cold | 0 | 1 | met on the schematic |
| pedestal spread from mismatch before trim, unity code, whole channel | at most 5 | 2.9496 | LSB | tt, sigma of 30 samples | 2.9496 | 2.9496 | met on the schematic |
| input-referred noise before quantization, 30 pF anode, estimated from .noise | at most 4 | 3.7183 | fC | tt | 3.7183 | 3.7183 | met on the schematic |
| supply power converting at 1 MS/s | at most 2.5 | 1.6121 | mW | tt | 1.6121 | 1.6121 | met on the schematic |
| supply current powered down | at most 5 | 0.20417 | uA | ff_hot | 0.20417 | 0.20417 | met on the schematic |
| integrator OTA phase margin in its least stable connection, loaded by the DAC | at least 60 | 84.76 | deg | ff_cold | 84.76 | 88.957 | met on the schematic |
| time after the supply settles until the reference current exceeds half its typical value, worst of a 10 us and a 1 ms ramp from zero | at most 10 | 0.09618 | us | ss_hot | 0.03879 | 0.09618 | met on the schematic |
| integral nonlinearity over 1 to 100 photoelectrons, model | at most 1.5 |  | LSB |  |  |  | not measured |
| integral nonlinearity over 1 to 100 photoelectrons, model (stretch) | at most 0.5 |  | LSB |  |  |  | not measured (stretch) |
| model against transistors on the 8 pC code | at most 2 |  | LSB |  |  |  | not measured |
| self-checking logic bench failures | at most 0 | 0 | count | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 | count | tt | 0 | 0 | met |
| routing and DRC violations after the stock OpenROAD flow | at most 0 | 0 | count | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 12.688 | ns | tt | 12.688 | 12.688 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.0939 | ns | tt | 0.0939 | 0.0939 | met |
| zero-charge code, untrimmed, at least three pedestal sigmas (3 x 5 LSB) above code 0, so the first photoelectron is not lost | at least 15 | 16 | code | ss_cold | 16 | 44 | met on the schematic |
| charge gain of conveyor and gain mirror at 16 pC in 5 ns, unity code, before trim, against 1/16 | at least -3, at most 3 | -1.835 | % | ss_hot cdet=10p | -1.835 | -0.53312 | met on the schematic |
| front end into a virtual ground, unity code: 1, 3, 10 and 30 p.e. in 5 ns starting 40 ns after the window edge (the latest allowed start), charge from the edge to the sample at 187.5 ns less idle, worst departure at the anode from the line through zero and 8 pC starting at 10 ns (0.5 LSB) | at most 7.8 | 145.97 | fC | ss_hot | 58.941 | 145.97 | missed on the schematic |
| phase margin of the loop that holds x at the summing-node level, at mirror currents of 4 uA, 0.3 mA and 3 mA | at least 50 | 92.004 | deg | ss_hot | 92.004 | 108.13 | met on the schematic |
| converter alone, known levels through the conversion control: worst code residual from the straight-line fit | at most 1 | 0.55983 | LSB | ff_hot | 0.39171 | 0.55983 | met on the schematic |
| first conversion after enable, and after en dropped during a conversion, at gain code 15, against the settled code | at most 1 | 1 | LSB | ss_cold | 0 | 1 | met on the schematic |
| enable to the end of the first conversion within 1 LSB of settled, at gain code 15 | at most 3 | 2.38 | us | tt | 2.38 | 2.38 | met on the schematic |
| 8 pC starting 0 and 40 ns after the window edge, each 20 cycles after 16 pC: code difference | at most 1 | 8 | LSB | ff_hot | 6 | 8 | missed on the schematic |
| 8 pC 20 cycles after 16 pC against 8 pC after idle: code difference | at most 1 | 1 | LSB | ss_hot | 0 | 1 | met on the schematic |

## 2. Use

Two commands set up and run everything on a machine with the tools below.

| command        | what it does                                                                 |
|----------------|------------------------------------------------------------------------------|
| `make convert` | builds the netlists and the logic, converts one 8 pC pulse at tt, prints `code` |
| `make check`   | runs the tests (pytest), then `signoff run` on each configuration in `signoff/` |

Further targets build parts or run what CI leaves out. Their results are
recorded in `doc/out_of_ci.rst`.

| command            | what it does                                                            |
|--------------------|-------------------------------------------------------------------------|
| `make layout`      | draws the conveyor and the gain mirror from `layout/*.tcl` into `build/layout/` |
| `make plots`       | renders the two layouts to `doc/*_layout.png`                          |
| `make overrange`   | 3 and 10 times full scale, each followed by 8 pC (`CORNER=tt` by default) |
| `make gain-change` | the first conversion after a gain change, against the next            |
| `make crossings`   | each block's shortest bench at four crossed corners (`benches/crossings.toml`) |

The project needs ngspice 45 with d_cosim and Icarus Verilog 13 (its `ivlng`
libraries), xschem, Magic and Netgen, Yosys with its built-in `read_slang`,
OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME` and KLayout,
the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy,
pytest and matplotlib (installed by `make setup`), and `signoff`, the sign-off
tool that judges every figure against the locked limits. Only a verdict of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands
on `signoff/pending` with its reason.

## 3. Interface

The channel's ports are listed below (`design/pipscint.spice`).

| signal        | direction | domain         | description                                                 |
|---------------|-----------|----------------|-------------------------------------------------------------|
| `anode`       | in        | analog current | PMT anode; the pulse pulls current out of this node        |
| `vref`        | in        | analog, 0.712 V | DAC reference from the board; sets the scale (trim)        |
| `clk`         | in        | 32 MHz         | conversion clock, gated by `en` at the input               |
| `rst_n`       | in        | async          | reset of the control, active low                           |
| `en`          | in        | async          | enable; low powers the channel down and resets the sequence |
| `trig`        | in        | `clk`          | opens the window on the first rising edge that samples it high |
| `g3`..`g0`    | in        | `clk`          | gain code, gain 1 + code/6; loaded outside the window      |
| `code9`..`code0` | out    | `clk`          | conversion result, registered 17 cycles after the window opens |
| `valid`       | out       | `clk`          | high for the one cycle in which a new code is registered   |
| `ready`       | out       | `clk`          | high once the wake count (56 cycles, 1.75 us) has passed after `en` |
| `VDD`, `VSS`  | supply    |                | 1.7 to 1.9 V                                                |

`vref` is set for each part so that full scale fits in the 1024 codes. At
0.712 V the MIM corners move the scale by -12 % to +13 %, and an untrimmed
fast part reaches code 1023 below 16 pC.

The sequence, in clock cycles from the edge that opens the window, is given
below. The anode pulse must begin 0 to 40 ns after that edge, and a new gain
code must be stable two cycles before `trig`.

| cycles | integrator                 | DAC and comparator                                   |
|--------|----------------------------|------------------------------------------------------|
| idle   | reset, start level tracked | top plates at 5/9 VDD, bottom plates at VSS          |
| 0-3    | integrating                | top plates disconnected                              |
| 4-5    | integrating                | top plates track the integrator output               |
| 6      | held                       | top plates sampled                                   |
| 7-16   | reset                      | one bit a cycle, MSB first                           |
| 17     | reset                      | code registered, `valid` high, top plates to 5/9 VDD |

## 4. Open items

`signoff/pending` lists every row that is not met, with its figure and reason,
and every part of the specification not built yet: the Python model of errors
and noise and its planted fault, and the synthesized logic in the power and
sleep decks. `make check` prints the list.

Small charges and late pulses read low. The front end's tail sits on the gain
mirror's unit gates, which idle in weak inversion, so a pulse of 1 to 30
photoelectrons is not fully delivered by the sample (own row `small_charge`,
front end into a virtual ground), and 8 pC starting 40 ns after the window
edge reads 6 to 8 codes below 8 pC at the edge (own row `arrival_time`, whole
channel). The back end alone (`back_end_history`, Q/16 from an ideal source
into the summing node) reads within 1 LSB. The drawn front end's wiring adds
about 1.2 pF to the tail's nodes, so its tail is about a quarter longer than
the schematic's. The attempts, a front end that was reverted and a drive of
the unit gates tried on netlist copies, are recorded in
`doc/failures/front-end-small-charge.md`,
`doc/failures/front-end-small-charge-drive.md` and `doc/design_review.rst`.
The converter's memory of the previous conversion is mended (own row
`conversion_memory`).

CI costs more CPU time than its budget of 100 minutes on 8 cores. The run of
section 1 took 107 CPU-minutes and 16.2 minutes of wall time. The clean-clone
CI run of commit 321bef7 earlier that day on the same machine, in which every
bench ran about 1.9 times slower, took 199 CPU-minutes and 29.1 minutes. Each
bench's share in the clean-clone CI run of commit bde6b37 is in
`doc/bench_cost.rst`, made by `doc/bench_cost.py`. The two wake decks and the
history deck keep trtol 1, because a coarser time step moved codes by 2 LSB at
one corner or another (`doc/failures/bench-step-settings.md`).

Every whole-channel deck runs the RTL of `pips_ctrl` in d_cosim. `make cells`
writes the same block as sky130_fd_sc_hd cells (Yosys at tt), with the ports of
the d_cosim wrapper. This cell netlist is a functional view with no clock tree,
so the one and2_1 clock gate of `pips_back_end` drives all 54 flip-flops, and
on transistors with mismatch it fails to convert. Timing is therefore judged on
the routed block by the flow, and the power and sleep decks still run the RTL,
so the logic's own supply current is not counted (open item
`synthesized_logic`). The command bench `flow` runs the stock OpenROAD flow on
`pips_ctrl` and times the routed block at the slow (ss, 1.6 V, -40 C) and fast
(ff, 1.95 V, -40 C) Liberty corners with a 5 % derate.

## 5. Layout of the repository

| folder      | holds                                                                 |
|-------------|-----------------------------------------------------------------------|
| `design/`   | xschem leaf cells (the sources, edited in xschem) and the SPICE levels above them |
| `rtl/`      | `pips_ctrl` and its d_cosim wrapper                                   |
| `flow/`     | the OpenROAD flow script of `pips_ctrl` with its SDC, and the synthesis of `pips_ctrl` into kit cells for the decks |
| `layout/`   | one Magic Tcl script for each drawn cell, their drawing procedures, the plot script |
| `benches/`  | ngspice decks named after the benches of `signoff/pipscint.toml`, their post scripts, `logic/`, `crossings.toml` |
| `signoff/`  | `pipscint.toml` and `front_end.toml`, the locked limits, `pending`    |
| `doc/`      | `design_review.rst`, `failures/`, records and the layout plots        |
| `tests/`    | pytest of the measurement scripts, `faults/` (planted patches)        |
