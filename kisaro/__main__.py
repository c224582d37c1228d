"""Entry point of python -m kisaro."""

import sys

from kisaro.cli import main

sys.exit(main())
