{#- Devices of one level shifter, included by level_shifter and hbridge #}
{%- set s = sizes.shifter %}
* Input inverter on vdd18
x{{ prefix }}inn {{ nets.inb }} {{ nets.in }} vss vss {{ device(s.input_n) }}
x{{ prefix }}inp {{ nets.inb }} {{ nets.in }} vdd18 vdd18 {{ device(s.input_p) }}

* Pull-downs and cross-coupled pull-ups
x{{ prefix }}pdb {{ nets.latchb }} {{ nets.in }} vss vss {{ device(s.pull_down) }}
x{{ prefix }}pd {{ nets.latch }} {{ nets.inb }} vss vss {{ device(s.pull_down) }}
x{{ prefix }}pub {{ nets.latchb }} {{ nets.latch }} vdd5 vdd5 {{ device(s.pull_up) }}
x{{ prefix }}pu {{ nets.latch }} {{ nets.latchb }} vdd5 vdd5 {{ device(s.pull_up) }}

* Output inverter on {{ nets.supply }}
x{{ prefix }}outn {{ nets.out }} {{ nets.drive }} vss vss {{ device(s.output_n) }}
x{{ prefix }}outp {{ nets.out }} {{ nets.drive }} {{ nets.supply }} vdd5 {{ device(s.output_p) }}
