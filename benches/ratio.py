#!/usr/bin/env python3
"""Strong/weak ratio figures of the extracted HINV_1 in its chain, run by signoff at each corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wolmark import ratio  # noqa: E402

sys.exit(ratio.main(["bench", *sys.argv[1:]]))
