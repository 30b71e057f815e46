import sys

from flugmid.cli import main

sys.exit(main())
