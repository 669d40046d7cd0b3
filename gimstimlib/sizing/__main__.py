# Sizing study entry point

import sys

from gimstimlib.sizing import gate_rail, output_stage, quiet_rail, study

parser = study.options("python -m gimstimlib.sizing",
                       "Size the sink DAC, the output stage, the gate rail and the quiet rail and check the "
                       "committed sizes")
parser.add_argument("--part", choices=("all", "dac", "output", "rail", "quiet"), default="all",
                    help="the sink DAC, the output stage, the gate rail, the quiet rail or all four (default)")
args = parser.parse_args()

# Run the sink DAC study, the output stage, the gate rail, then the quiet rail
statuses = []
if args.part in ("all", "dac"):
    print("== Part 1, sink DAC", flush=True)
    statuses.append(study.study(args))
if args.part in ("all", "output"):
    print("\n== Part 2, output stage", flush=True)
    statuses.append(output_stage.study(args))
if args.part in ("all", "rail"):
    print("\n== Part 3, gate rail", flush=True)
    statuses.append(gate_rail.study(args))
if args.part in ("all", "quiet"):
    print("\n== Part 4, quiet rail", flush=True)
    statuses.append(quiet_rail.study(args))
sys.exit(1 if any(statuses) else 0)
