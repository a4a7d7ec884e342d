import sys

from lacon.cli import main

sys.exit(main())
