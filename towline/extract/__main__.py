import sys

# The command line lives in command.py because the package imports main. Had it lived here, runpy
# would warn on every python -m towline.extract that the package had already loaded its __main__.
from .command import main

if __name__ == "__main__":
    sys.exit(main())
