# Cell writer entry point

from gimstimlib.cells import main
from gimstimlib.cells.library import BUILDERS

main(BUILDERS)
