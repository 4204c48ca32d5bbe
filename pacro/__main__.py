import sys

from pacro.cli import main

sys.exit(main())
