# Synthesized control did not convert in the power deck

The power deck was run at tt (`signoff sim signoff/pipscint.toml power --corner tt`)
with `pips_ctrl` as the Yosys netlist of sky130_fd_sc_hd cells (`make cells`) in
place of the d_cosim wrapper. The run took 9 min 55 s and printed no
`active_mw`, because `valid` did not rise four times. The average supply power over
the three measured periods was 0.85 mW, and the reference drew almost nothing, so
the DAC was not switching.

A deck of the control alone (clock gate, wake count 3, one trigger) showed the
cause. With the default trapezoidal rule and 2 ns steps, a flip-flop took a second
edge about 2 ns after the clock: the wake counter stepped from 1 to 3 and `ready`
rose one cycle early, and the sequencer lost its count. Single toggle flip-flops
on the same clock edges switched once a cycle, and the control alone counted and
converted correctly with 0.05 ns steps or with `.option method=gear` at 2 ns steps
(`valid` 17 cycles after the trigger edge).

With `.option method=gear`, the power deck ran 16 min 17 s. The DAC reference then
drew 1.7 uA, so conversions took place, but `valid` still did not rise four times
and the supply power read 0.86 mW. Which window was lost was not found, because
the deck saves only `valid`, the supply currents and the reference current.

The power and sleep decks therefore still include the d_cosim wrapper, and the
synthesized netlist stays on the pending list. The same netlist, simulated in
Icarus with the kit's functional Verilog models, passes the logic bench with no
failure.
