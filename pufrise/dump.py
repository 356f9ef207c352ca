# ============================================================================
# dump.py   Reader of the response dumps that the benches write
# ============================================================================
#
# A dump is written by a bench's .control block, one record per power-up:
#
#   pass enroll            label of the power-up
#   vdd 1.2                one or more numbers under a field name
#   m2 0.012 -0.030 ...
#   end 5                  number of passes, always the last line
#
# Lines that start with # are comments.
# Every field name holds letters, digits and underscores. A dump without its
# end line, with a count that disagrees, or with any word that is not a finite
# number where numbers belong is refused whole.

import dataclasses
import math
import re

import numpy as np

NAME = re.compile(r"[a-z][a-z0-9_]*")


class DumpError(ValueError):
    """A dump that is truncated, garbled or not of the expected shape."""


@dataclasses.dataclass
class Pass:
    label: str
    fields: dict

    def field(self, name, count=None):
        if name not in self.fields:
            raise DumpError(f"pass {self.label} has no field {name}")
        values = self.fields[name]
        if count is not None and values.size != count:
            raise DumpError(f"pass {self.label}: field {name} holds {values.size} values, not {count}")
        return values

    def scalar(self, name):
        return float(self.field(name, 1)[0])


def parse(text):
    """The passes of a dump, in order."""
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise DumpError("the dump is empty")
    if lines[-1][0] != "end":
        raise DumpError("the dump has no end line, so it was cut short")
    passes = []
    for number, words in enumerate(lines[:-1], 1):
        head, rest = words[0], words[1:]
        if head == "pass":
            if len(rest) != 1 or not NAME.fullmatch(rest[0]):
                raise DumpError(f"line {number}: a pass line holds one label")
            if any(one.label == rest[0] for one in passes):
                raise DumpError(f"line {number}: pass {rest[0]} appears twice")
            passes.append(Pass(rest[0], {}))
        elif head == "end":
            raise DumpError(f"line {number}: end before the last line")
        elif not NAME.fullmatch(head):
            raise DumpError(f"line {number}: {head!r} is no field name")
        elif not passes:
            raise DumpError(f"line {number}: field {head} comes before any pass")
        elif head in passes[-1].fields:
            raise DumpError(f"line {number}: field {head} appears twice in pass {passes[-1].label}")
        elif not rest:
            raise DumpError(f"line {number}: field {head} holds no value")
        else:
            passes[-1].fields[head] = np.array([_number(word, number) for word in rest])
    end = lines[-1]
    if len(end) != 2 or not end[1].isdigit() or int(end[1]) != len(passes):
        raise DumpError(f"the end line says {' '.join(end[1:]) or 'nothing'}, and the dump holds {len(passes)} passes")
    return passes


def read(path):
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise DumpError(f"cannot read the dump: {error}") from None
    return parse(text)


def _number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise DumpError(f"line {line}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise DumpError(f"line {line}: {word} is not finite")
    return value
