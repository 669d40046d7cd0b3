# Sizing study entry point

import sys

from gimstimlib.sizing import output_stage, study

parser = study.options("python -m gimstimlib.sizing",
                       "Size the sink DAC and the output stage and check the committed sizes")
parser.add_argument("--part", choices=("all", "dac", "output"), default="all",
                    help="the sink DAC, the output stage or both (default)")
args = parser.parse_args()

# Run the sink DAC study, then the output stage
statuses = []
if args.part != "output":
    print("== Part 1, sink DAC", flush=True)
    statuses.append(study.study(args))
if args.part != "dac":
    print("\n== Part 2, output stage", flush=True)
    statuses.append(output_stage.study(args))
sys.exit(1 if any(statuses) else 0)
