import sys

from motlay.cli import main

sys.exit(main())
