# Registers the gestep PCell library in KLayout: klayout -zz -r gestep/pcells/load.py -rd lib=gestep
import os
import sys

try:
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
except NameError:
    root = os.getcwd()
if root not in sys.path:
    sys.path.insert(0, root)

from gestep import pcells

wanted = globals().get("lib", pcells.LIBRARY)
if wanted != pcells.LIBRARY:
    print(f"error: this script registers library {pcells.LIBRARY}, not {wanted}", file=sys.stderr)
    sys.exit(1)

library = pcells.register()
names = library.layout().pcell_names()
print(f"library {pcells.LIBRARY}: " + " ".join(sorted(names)))
