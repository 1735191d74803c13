import sys

from kongmbias.cli import main

sys.exit(main())
