import sys

from zoma.cli import main

sys.exit(main())
