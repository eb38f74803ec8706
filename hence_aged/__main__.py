# -----------------------------------------------------------------------------
# __main__.py
# Entry for python -m hence_aged
# -----------------------------------------------------------------------------

import sys

from hence_aged.cli import main

sys.exit(main())
