# Schematic writer entry point

from gimstimlib.netlists import main

main()
