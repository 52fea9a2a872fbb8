# ----------------------------------------------------------------------------
# __main__.py  command of python -m seam.characterise
# ----------------------------------------------------------------------------
import sys

from seam.characterise.run import main

sys.exit(main())
