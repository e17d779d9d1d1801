import re
import sys


def make_variant(base_path, out_path, overrides):
    text = open(base_path).read()
    for name, (width, length) in overrides.items():
        pattern = re.compile(r"^(X%s\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+)\s+w=\S+\s+l=\S+" % name, re.M)
        text, count = pattern.subn(r"\g<1> w=%s l=%s" % (width, length), text)
        if count != 1:
            raise SystemExit("device not found: " + name)
    open(out_path, "w").write(text)


if __name__ == "__main__":
    overrides = {}
    for item in sys.argv[3:]:
        name, size = item.split("=")
        width, length = size.split(":")
        overrides[name] = (width, length)
    make_variant(sys.argv[1], sys.argv[2], overrides)
