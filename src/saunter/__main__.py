# ---------------------------------------------------------------------------
# __main__.py: python -m saunter, as the saunter command
# ---------------------------------------------------------------------------
import sys

from .cli import main

sys.exit(main())
