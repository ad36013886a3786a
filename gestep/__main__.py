import sys

from gestep.cli import main

# progress lines must reach make and tee as they are printed
sys.stdout.reconfigure(line_buffering=True)
sys.exit(main())
