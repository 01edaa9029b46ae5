# =============================================================================
# files.py   writing outputs all at once
# =============================================================================

import os
import tempfile
from pathlib import Path


class Outputs:
    """Collects files and writes them only when every one is ready, so a failure leaves nothing half done."""

    def __init__(self):
        self.pending = []

    def text(self, path, content):
        self.pending.append((Path(path), content.encode()))

    def data(self, path, content):
        self.pending.append((Path(path), content))

    def commit(self):
        staged = []
        try:
            for path, content in self.pending:
                path.parent.mkdir(parents=True, exist_ok=True)
                handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
                with os.fdopen(handle, "wb") as stream:
                    stream.write(content)
                staged.append((temporary, path))
        except BaseException:
            for temporary, _ in staged:
                os.unlink(temporary)
            raise
        for temporary, path in staged:
            os.replace(temporary, path)
        return [path for _, path in staged]
