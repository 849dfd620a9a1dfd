"""`python -m knurl.views`: the library's views (make views)."""
import sys

from .library import main

sys.exit(main())
