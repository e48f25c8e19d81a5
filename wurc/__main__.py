import sys

from wurc.cli import main

sys.exit(main())
