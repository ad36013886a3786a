import sys

from gestep.cli import main

sys.exit(main())
