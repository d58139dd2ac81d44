#!/usr/bin/env python3
"""Unit tests of the project's measurement scripts."""

import os
import sys
import unittest

here = os.path.dirname(os.path.abspath(__file__))
result = unittest.TextTestRunner(verbosity=1).run(unittest.defaultTestLoader.discover(here, pattern="test_*.py", top_level_dir=os.path.dirname(here)))
failed = len(result.failures) + len(result.errors)
print(f"unit: {result.testsRun - failed} passed, {failed} failed")
sys.exit(1 if failed or not result.testsRun else 0)
