# Files written whole
import os
import tempfile
from pathlib import Path


def replace_text(path, text):
    """Writes `text` to `path` through a file beside it that is renamed into place, so a reader,
    such as a signoff run in the background, never sees half of it; a file that already holds
    the text is left as it is."""
    path = Path(path)
    if path.is_file() and path.read_text(encoding="utf-8") == text:
        return path
    path.parent.mkdir(parents=True, exist_ok=True)
    handle = tempfile.NamedTemporaryFile("w", encoding="utf-8", dir=path.parent, prefix=f".{path.name}.", suffix=".tmp", delete=False)
    try:
        with handle:
            handle.write(text)
        os.chmod(handle.name, 0o644)
        os.replace(handle.name, path)
    except BaseException:
        Path(handle.name).unlink(missing_ok=True)
        raise
    return path
