import sys

from margin_atlas.cli import main

sys.exit(main())
