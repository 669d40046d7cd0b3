# Phase sequencer

rtl/sequencer.v holds the module `sequencer`, which drives one biphasic pulse at a time into the output bridge and the sink DAC. It is synthesizable Verilog clocked at 1 MHz, and every output comes straight from a flip-flop, so no decode glitch reaches the level shifters.

## Parameters

Every duration is a whole number of clock periods, so each is in microseconds at 1 MHz. A 16-bit counter times the states, which limits each duration to the range 1 to 65536.

| Parameter | Default | Duration of |
|---|---|---|
| CATHODIC | 160 | Cathodic phase |
| INTERPHASE | 100 | Open interphase |
| ANODIC | 160 | Anodic phase |
| SHORTING | 1000 | Shorting window |
| GAP | 1 | Each gap, before and after shorting |

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 1 MHz clock |
| rst_n | in | 1 | Asynchronous reset, active low |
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

The interphase is itself all open and has no gap before or after it, so the electrodes are open for exactly INTERPHASE periods between the cathodic enables falling and the anodic enables rising. A start while busy is ignored, and the amplitude input may change at any time without effect on the pulse under way. If you hold start high, the pulses follow each other with one idle period between them, and each captures the amplitude present on its own accepting edge.

## Reset

Asserting rst_n clears the code and every enable at once, without waiting for a clock edge, and sets busy. The release passes through a two-flop synchroniser. After the synchronised release the sequencer runs one gap, a full shorting window and one gap before idle, so that shorting removes the charge that a phase cut short leaves on the electrodes. The shorting enables rise on rising edge 2 + GAP after the release, which is the third at the default durations, and busy stays high until idle. Start is ignored until then.

## Tests

The Icarus testbenches are in tests/rtl/ and run at a 1 MHz clock. Each prints its progress and ends with a PASS or FAIL line, and a failing bench exits with a non-zero status.

| Bench | What it checks |
|---|---|
| pulse_tb.v | One pulse at the default durations, each duration counted in clock periods, and 100 us from the cathodic enables falling to the anodic enables rising |
| amplitude_tb.v | The amplitude input changed 1 ns after every rising edge in every state of six pulses, and 31 written into the interphase of a pulse started at 63, with the captured value required in both phases |
| start_tb.v | Start held high through a whole pulse, start held high for four pulses back to back, at the default durations and at (3, 2, 3, 5, 1), (5, 2, 3, 4, 2) and (1, 1, 1, 1, 1) |
| reset_tb.v | A reset in the first, a middle and the last period of every state of a pulse and of the recovery, a 200 ns reset, and start held high through a reset |
| monitor_tb.v | The monitor against every combination of enables, busy and code, and against unknown outputs |
| checker_tb.v | The timing checker against sequencers with each duration one period longer and one shorter, and against scripted wrong sequences |

Every bench on the sequencer instantiates two shared modules. sequencer_monitor.v checks on both clock edges that the enables form one of the four legal patterns, that a top and a bottom switch of one electrode are never on together, that the code is zero outside the two phases, and that busy is high whenever a switch is on. sequencer_checker.v follows the state sequence period by period, compares each duration with the parameters, and checks that the code stays the same through both phases.

`make test` runs them through tests/test_rtl.py, which compiles each bench with iverilog in a folder of its own, runs it with vvp, and fails on a non-zero exit or a missing PASS line. The same file lints the RTL with `verilator --lint-only -Wall rtl/sequencer.v`, and applies the planted fault tests/faults/sequencer_live_code.patch to a copy of rtl/, where the amplitude bench must fail. To run only these tests, type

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
