"""`python -m knurl.block`: the routed block and its sign-off (make block)."""
import sys

from .flow import main

sys.exit(main())
