# PVTMON8

PVTMON8 measures how far an edge travels along eight DLY_X1 taps in one period of its reference clock. Faster silicon gives a larger count. The macro is tiled from eight slice rows and six encoder rows of retally cells. It is not built yet, and signoff/pending lists it with its benches. This page holds the rules that its design and benches must keep.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | reference clock, nominal 400 MHz |
| TEST[7:0] | input | XORed into the sample of tap i, tied low in operation |
| COUNT[3:0] | output | registered count of taps reached, 0 to 8 |
| CODE[2:0] | output | COUNT saturated at 7 |
| VDD, VSS | supply | |

## Operation

A divider flip-flop P toggles on every rising CLK edge and clocks the eight samplers and the COUNT register. The launch flip-flop L toggles on the rising edge of P's complement, so an edge enters the chain every second CLK period, rising and falling in turn, and is sampled one CLK period later. Each slice feeds its sampler with tap_i XOR TEST_i XOR NOT L, from an XNOR2_X1 of TEST_i and L and an XOR2_X1 with the tap, so a reached tap samples 1 whichever sense was launched, and the last edge before the sample is always a rising one. L drives only the first DLY_X1 and one BUF_X2, which drives the eight XNOR2_X1. CODE[k] is COUNT[k] XOR COUNT[3] for k = 0 to 2. The count follows the 8-to-3 truth table of Reliability Design of ESD Clamp Circuit and Output Buffer for SoC Applications, section 5.3.3, Table 5.1, with the sense reversed so that the code never grows at the slow corner.

No flip-flop has a reset. COUNT and CODE are valid from the third rising edge of P, which is the sixth CLK edge after power-up. Benches set `.ic` on the storage nodes of every flip-flop and read nothing earlier.

## Delay taps

The taps are DLY_X1. In the line each one drives the next, one XOR2_X1 input and 3.36 um of Metal2, and benches/dly_slice.sp measures the middle of five such taps on the extracted netlists, with input B of every XOR2_X1 held low. In the line B is the XNOR of TEST_i and L, so it is high while a falling edge runs, and with B at the line's levels the ratio of rise to fall is further from one than in the table below. signoff runs it at tt and ss (rows dly_rise, dly_fall and dly_balance of signoff/retally.toml), and its tt deck was run again with the ff models at 1.32 V and -40 C. The tt and ss figures are from the run of `bash .ci/run` on a clean clone of commit cfc5348, the ff figures from ngspice on the tt deck of that run with the ff models, and the datasheet of DLY_X1 gives the same delays from the Liberty within 1.2 % at tt and 1.7 % at ss.

| Corner | Rise (ns) | Fall (ns) | Rise over fall | Taps reached at 400 MHz, rising and falling launch | COUNT |
|---|---|---|---|---|---|
| tt | 0.4392 | 0.4370 | 1.005 | 4.58, 4.58 | 4 |
| ss | 0.7022 | 0.6990 | 1.005 | 2.48, 2.48 | 2 |
| ff | 0.2996 | 0.2990 | 1.002 | 7.21, 7.19 | 7 |

The taps reached are the 2.5 ns period less the launch overhead of the plan's timing design (0.49 and 0.50 ns at tt, 0.76 and 0.77 ns at ss, 0.34 and 0.35 ns at ff, for a rising and a falling launch), divided by the tap delay of the same sense. The counts are the plan's, both senses lie at least 0.19 of a tap inside their interval at every corner, and eight taps and the larger overhead take 6.39 ns at ss, under the 6.82 ns of three periods at 440 MHz. The overheads are estimates from the Liberty of DFF_X1 and XOR2_X1, and the flat macro's benches measure the counts themselves.

## TEST timing

P has no reset and no port, so after power-up it rises on either the odd or the even CLK edges, and a user cannot know which. Each TEST word must therefore be held stable for six CLK periods, and COUNT and CODE are read at the end of those six periods. Whichever phase P took, the window then holds a P edge that samples the settled word at least one CLK period after the change, and a later P edge that registers its count before the window ends. A sample taken on a P edge that coincides with the change may mix the old and new words, and its count is replaced before the end of the window. A word held for only two CLK periods can change while the samplers are clocked in one of the two phases, so a good macro would fail its self test on some power-ups.

The self test in pvtmon_top holds each word for six CLK periods and is simulated from both initial states of P. The encoder bench sets P with `.ic`, so it knows P's phase and may change TEST once per P period, aligned to it.

## Timing views

PVTMON8 has a Liberty view at tt and ss beside its LEF and GDS, measured on the flat extracted netlist. It holds the CLK to COUNT and CLK to CODE delays (through P, its clock buffer, the COUNT flip-flop and, for CODE, an XOR2) and the setup and hold of TEST against CLK. pvtmon_top is timed with it, so that a register fed by CODE is checked against the macro's real output delay rather than seen as an unconstrained path.
