import sys

from sevrx.characterise.run import main

sys.exit(main())
