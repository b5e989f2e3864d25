# Command entry
import sys

from plumbdelay.cli import main

sys.exit(main())
