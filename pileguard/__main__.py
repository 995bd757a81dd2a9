# Entry point for python -m pileguard
import sys

from .cli import main

sys.exit(main())
