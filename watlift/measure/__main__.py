import sys

from .raw import main

sys.exit(main())
