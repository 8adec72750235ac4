#!/usr/bin/env python3
"""Strike bench of one hardened cell, run by signoff at each corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wolmark import seu  # noqa: E402

sys.exit(seu.main())
