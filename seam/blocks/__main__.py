# ----------------------------------------------------------------------------
# __main__.py  command of python -m seam.blocks
# ----------------------------------------------------------------------------
import sys

from seam.blocks.routed import main

sys.exit(main())
