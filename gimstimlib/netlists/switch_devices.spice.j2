* Top switches from vdd5, bottom switches to the sink
xtop_e1 e1 gate_top_e1 vdd5 vdd5 {{ device(sizes.top) }}
xtop_e2 e2 gate_top_e2 vdd5 vdd5 {{ device(sizes.top) }}
xbot_e1 e1 gate_bot_e1 sink vss {{ device(sizes.bottom) }}
xbot_e2 e2 gate_bot_e2 sink vss {{ device(sizes.bottom) }}
