import re
from pathlib import Path

from thorn_timer import description


class SizesError(ValueError):
    pass


def _number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def write(path, sizes):
    """Put sizes, {device: {"w": .., "l": ..}}, into a cell description in place, keeping all else as written.

    The result is read back before it is saved, so a size with no model never reaches the file."""
    path = Path(path)
    text = path.read_text()
    blocks = list(re.finditer(r"^\[\[device\]\]\n(?:(?!^\[).*\n?)*", text, re.M))
    found = {}
    for block in blocks:
        name = re.search(r'^name\s*=\s*"([^"]+)"', block.group(0), re.M)
        if name:
            found[name.group(1)] = block
    unknown = sorted(set(sizes) - set(found))
    if unknown:
        raise SizesError(f"{path}: no device {', '.join(unknown)}")
    pieces, last = [], 0
    for block in sorted((found[device] for device in sizes), key=lambda match: match.start()):
        device = re.search(r'^name\s*=\s*"([^"]+)"', block.group(0), re.M).group(1)
        body = block.group(0)
        for key, value in sizes[device].items():
            if key not in ("w", "l"):
                raise SizesError(f"{path}: device {device}: {key} is not a size")
            body, count = re.subn(rf"^{key}(\s*=\s*)[^\s#]+", lambda m: f"{key}{m.group(1)}{_number(value)}", body,
                                  count=1, flags=re.M)
            if count != 1:
                raise SizesError(f"{path}: device {device} has no {key} line")
        pieces += [text[last:block.start()], body]
        last = block.end()
    pieces.append(text[last:])
    result = "".join(pieces)
    description.parse(result, str(path))
    path.write_text(result)
    return result
