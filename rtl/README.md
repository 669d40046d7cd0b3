# Phase sequencer

rtl/sequencer.v holds the module `sequencer`, which drives one biphasic pulse at a time into the output bridge and the sink DAC. It is synthesizable Verilog clocked at 1 MHz, and every output comes straight from a flip-flop, so no decode glitch reaches the level shifters.

## Parameters

Every duration is a whole number of clock periods, so each is in microseconds at 1 MHz. A 16-bit counter times the states, so each duration must be 1 to 65536 periods.

| Parameter | Default | Duration of |
|---|---|---|
| CATHODIC | 160 | Cathodic phase |
| INTERPHASE | 100 | Open interphase |
| ANODIC | 160 | Anodic phase |
| SHORTING | 1000 | Shorting window after a pulse |
| RESET_SHORTING | 5000 | Reset shorting window after a reset and at power-up |
| GAP | 1 | Each gap, before and after shorting |

A duration of 0, or one longer than 65536, is refused when the module is elaborated. A generate-if on each parameter calls the elaboration task $fatal, so iverilog and Verilator stop with a message such as `sequencer: SHORTING must be 1 to 65536 clock periods`. Note that Verilator reports it as the warning USERFATAL, which `-Wno-fatal` or `-Wno-USERFATAL` would turn into a message only.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 1 MHz clock |
| rst_n | in | 1 | Asynchronous reset, active low, followed by the reset shorting window |
| start | in | 1 | Pulse request, sampled on the rising edge and accepted only in idle |
| amplitude | in | 6 | Pulse amplitude, captured on the edge that accepts start |
| code | out | 6 | DAC code, the captured amplitude in both phases and zero otherwise |
| top_e1, top_e2, bot_e1, bot_e2 | out | 1 each | Bridge enables, active high |
| busy | out | 1 | High from the accepted start until the sequencer is idle again |

## State sequence

The enables, the code and busy change on the rising edge that enters a state. The edge that accepts start is the one that raises the cathodic enables.

| State | Periods | Enables on | Code | busy |
|---|---|---|---|---|
| idle | until start | none | 0 | low |
| cathodic | CATHODIC | bot_e1, top_e2 | captured | high |
| interphase | INTERPHASE | none | 0 | high |
| anodic | ANODIC | top_e1, bot_e2 | captured | high |
| gap | GAP | none | 0 | high |
| shorting | SHORTING | top_e1, top_e2 | 0 | high |
| gap | GAP | none | 0 | high |

After a reset the sequencer runs its own three states before idle.

| State | Periods | Enables on | Code | busy |
|---|---|---|---|---|
| reset gap | GAP | none | 0 | high |
| reset shorting | RESET_SHORTING | top_e1, top_e2 | 0 | high |
| gap | GAP | none | 0 | high |

The interphase is itself all open and has no gap before or after it, so the electrodes are open for exactly INTERPHASE periods between the cathodic enables falling and the anodic enables rising. A start while busy is ignored, and the amplitude input may change at any time without effect on the pulse under way. If you hold start high, the pulses follow each other with one idle period between them, and each captures the amplitude present on its own accepting edge.

## Reset

Asserting rst_n clears the code and every enable at once, without waiting for a clock edge, and sets busy. The release passes through a two-flop synchroniser. After the synchronised release the sequencer runs one gap, the reset shorting window of RESET_SHORTING periods and one gap before idle. The same sequence runs at power-up. The shorting enables rise on rising edge 2 + GAP after the release, which is the third at the default durations, fall on edge 2 + GAP + RESET_SHORTING (5003), and busy falls on the next edge (5004). A start is ignored until then, as a start while busy is, and busy stays high through the window.

The reset window is five times the shorting window after a pulse because a reset in mid-phase leaves that phase's charge on the electrodes. The plan's section Sequencer gives the figures: one 1 ms window removes only two thirds of the 0.336 V that a full cathodic phase at code 63 leaves on 240 nF, and 5 ms takes 0.486 V, the worst case at code 38 into the 10 kOhm load, below 5 mV.

A state register that holds none of the nine states, which only an upset can cause, sends the sequencer to the reset gap and the reset window.

## Tests

The Icarus testbenches are in tests/rtl/ and run at a 1 MHz clock. Each prints its progress and ends with a PASS or FAIL line, and a failing bench exits with a non-zero status.

| Bench | What it checks |
|---|---|
| pulse_tb.v | One pulse at the default durations, each duration counted in clock periods, and 100 us from the cathodic enables falling to the anodic enables rising |
| amplitude_tb.v | The amplitude input changed 1 ns after every rising edge in every state of six pulses, and 31 written into the interphase of a pulse started at 63, with the captured value required in both phases |
| start_tb.v | Start held high through a whole pulse, start held high for four pulses back to back, at the default durations and at (3, 2, 3, 5, 1), (5, 2, 3, 4, 2) and (1, 1, 1, 1, 1) |
| reset_tb.v | A reset in the first, a middle and the last period of every state of a pulse and of the recovery, a 200 ns reset, and start held high through a reset. After each release it counts the periods to the reset window and in it, requires the shorting pattern with code 0 throughout, and raises start for one period in the middle and in the last period of the window, which must be ignored. It prints the window's length in a closing `reset window:` line |
| longest_tb.v | Every duration at 65536 periods, each counted in full by the timing checker |
| monitor_tb.v | The monitor against every combination of enables, busy and code, and against unknown outputs |
| checker_tb.v | The timing checker against sequencers with each duration one period longer and one shorter, and against scripted wrong sequences |

Every bench on the sequencer instantiates two shared modules. sequencer_monitor.v checks on both clock edges that the enables form one of the four legal patterns, that a top and a bottom switch of one electrode are never on together, that the code is zero outside the two phases, and that busy is high whenever a switch is on. sequencer_checker.v follows the state sequence period by period, compares each duration with the parameters (the shorting after a reset with RESET_SHORTING), and checks that the code stays the same through both phases.

`make test` runs them through tests/test_rtl.py, which compiles each bench with iverilog in a folder of its own, runs it with vvp, and fails on a non-zero exit or a missing PASS line. It runs reset_tb twice, at the default window and with RESET_SHORTING overridden to 7, and requires the `reset window:` line to give that many periods from rising edge 3. The same file lints the RTL with `verilator --lint-only -Wall rtl/sequencer.v`, and applies the planted fault tests/faults/sequencer_live_code.patch to a copy of rtl/, where the amplitude bench must fail. It elaborates the module with each duration at 0 and at 65537, which iverilog and `verilator --lint-only` must refuse, and at 1 and 65536, which both must accept. To run only these tests, type

```
.venv/bin/python -m pytest -s tests/test_rtl.py
```

To run one bench by hand, for example the reset bench, type

```
mkdir -p build/rtl
iverilog -g2012 -Wall -Wno-timescale -s reset_tb -o build/rtl/reset_tb.vvp tests/rtl/reset_tb.v tests/rtl/sequencer_monitor.v tests/rtl/sequencer_checker.v rtl/sequencer.v
vvp -n build/rtl/reset_tb.vvp
```

The RTL carries no timescale of its own because it has no delays, so `-Wno-timescale` silences the warning that it inherits none.

You need Icarus Verilog and Verilator on the PATH. A missing iverilog makes the tests fail rather than skip. `.ci/run` installs both with apt-get where they are missing.
