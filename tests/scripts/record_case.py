"""A test case base that writes a record to a temporary file, removed after the test."""
import os
import tempfile
import unittest


class RecordCase(unittest.TestCase):
    suffix = ".txt"

    def write(self, text):
        f = tempfile.NamedTemporaryFile("w", suffix=self.suffix, delete=False)
        f.write(text)
        f.close()
        self.addCleanup(os.unlink, f.name)
        return f.name
