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

A divider flip-flop P toggles on every rising CLK edge and clocks the eight samplers, the reference flip-flop REF and the COUNT register. The launch flip-flop L toggles on the rising edge of P's complement, so an edge enters the chain every second CLK period and is sampled one CLK period later. Tap i is reached when its sample equals REF. CODE[k] is COUNT[k] XOR COUNT[3] for k = 0 to 2. The count follows the 8-to-3 truth table of Reliability Design of ESD Clamp Circuit and Output Buffer for SoC Applications, section 5.3.3, Table 5.1, with the sense reversed so that the code never grows at the slow corner.

No flip-flop has a reset. COUNT and CODE are valid from the third rising edge of P, which is the sixth CLK edge after power-up. Benches set `.ic` on the storage nodes of every flip-flop and read nothing earlier.

## TEST timing

P has no reset and no port, so after power-up it rises on either the odd or the even CLK edges, and a user cannot know which. Each TEST word must therefore be held stable for six CLK periods, and COUNT and CODE are read at the end of those six periods. Whichever phase P took, the window then holds a P edge that samples the settled word at least one CLK period after the change, and a later P edge that registers its count before the window ends. A sample taken on a P edge that coincides with the change may mix the old and new words, and its count is replaced before the end of the window. A word held for only two CLK periods can change while the samplers are clocked in one of the two phases, so a good macro would fail its self test on some power-ups.

The self test in pvtmon_top holds each word for six CLK periods and is simulated from both initial states of P. The encoder bench sets P with `.ic`, so it knows P's phase and may change TEST once per P period, aligned to it.

## Timing views

PVTMON8 has a Liberty view at tt and ss beside its LEF and GDS, measured on the flat extracted netlist. It holds the CLK to COUNT and CLK to CODE delays (through P, its clock buffer, the COUNT flip-flop and, for CODE, an XOR2) and the setup and hold of TEST against CLK. pvtmon_top is timed with it, so that a register fed by CODE is checked against the macro's real output delay rather than seen as an unconstrained path.
