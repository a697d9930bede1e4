"""A bench deck's .control block, which the known-answer tests run on small circuits of their own."""

import re


class MeasurementError(Exception):
    pass


def control_block(path):
    blocks = re.findall(r"(?ims)^\.control\s*$.*?^\.endc\s*$", path.read_text())
    if len(blocks) != 1:
        raise MeasurementError(f"{path.name}: {len(blocks)} .control blocks")
    return blocks[0]
