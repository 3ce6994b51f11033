"""The stability deck's probed copy of the macro must wire the leaves as the macro does."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# loop-break nets of the stability copy and the macro nets they stand for
JOINED = {"FB1": "IIN", "FB2": "X2", "FBS": "S", "VCMFB": "VCM"}


def instances(path):
    text = path.read_text().splitlines()
    start = next(index for index, line in enumerate(text) if line.lower().startswith(".subckt morrow_quad"))
    end = next(index for index, line in enumerate(text) if index > start and line.lower().startswith(".ends"))
    found = {}
    for line in text[start + 1:end]:
        fields = line.split()
        if fields and fields[0].upper().startswith("X"):
            found[fields[0].upper()] = [JOINED.get(net.upper(), net.upper()) for net in fields[1:]]
    return text[start].split(), found


def test_stability_copy_matches_macro():
    macro_header, macro = instances(ROOT / "spice" / "morrow_quad.spice")
    copy_header, copy = instances(ROOT / "tb" / "stability.sp")
    assert [field.upper() for field in copy_header] == [field.upper() for field in macro_header]
    assert copy == macro


def test_broken_copy_is_caught(tmp_path):
    broken = tmp_path / "stability.sp"
    broken.write_text((ROOT / "tb" / "stability.sp").read_text().replace("XCCII2 VCM X2 FB2 S S", "XCCII2 VCM X2 FB2 S A"))
    _, macro = instances(ROOT / "spice" / "morrow_quad.spice")
    _, copy = instances(broken)
    assert copy != macro
