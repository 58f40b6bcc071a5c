import sys

from sevrx.offset.bench import main

sys.exit(main())
