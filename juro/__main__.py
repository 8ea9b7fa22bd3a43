import sys

from juro.cli import main

sys.exit(main())
