import sys

from neroma.cli import main

sys.exit(main())
