"""Writes altered copies of a rendered netlist (match line or one device's fingers) for the schematic checker."""
import re
from pathlib import Path

from pieplace.intent import MATCH_PREFIX, parse_value


def _match_line(lines, group):
    found = [index for index, line in enumerate(lines)
             if line.startswith(MATCH_PREFIX) and f" group={group} " in line]
    if len(found) != 1:
        raise ValueError(f"{len(found)} match lines of group {group}, not one")
    return found[0]


def _copy(source, target, change):
    lines = Path(source).read_text().splitlines()
    change(lines)
    Path(target).write_text("\n".join(lines) + "\n")
    return target


def swap_sets(source, target, group):
    """Copy with the two set= fields of the group's match line in the other order, so the letters move to other
    members."""
    def change(lines):
        index = _match_line(lines, group)
        words = lines[index].split(" ")
        places = [place for place, word in enumerate(words) if word.startswith("set=")]
        if len(places) != 2:
            raise ValueError(f"group {group} has {len(places)} set= fields, not two")
        first, second = places
        words[first], words[second] = words[second], words[first]
        lines[index] = " ".join(words)
    return _copy(source, target, change)


def repattern(source, target, group, pattern):
    """Copy with the group's pattern= field replaced, rows separated by a slash."""
    def change(lines):
        index = _match_line(lines, group)
        lines[index] = re.sub(r" pattern=\S+", f" pattern={pattern}", lines[index])
    return _copy(source, target, change)


def refinger(source, target, device, fingers, ratio=None):
    """Copy with one device drawn in another number of fingers, ng= and w= scaled together so that the finger width
    stays, and with its ratio on the match line replaced when one is given."""
    def change(lines):
        found = [index for index, line in enumerate(lines) if line.startswith(f"X{device} ")]
        if len(found) != 1:
            raise ValueError(f"{len(found)} lines of device X{device}, not one")
        line = lines[found[0]]
        width = parse_value(re.search(r" w=(\S+)", line)[1], device) * 1e6
        count = int(re.search(r" ng=(\d+)", line)[1])
        line = re.sub(r" w=\S+", f" w={round(width / count * fingers, 6):g}u", line)
        lines[found[0]] = re.sub(r" ng=\d+", f" ng={fingers}", line)
        if ratio is not None:
            members = [index for index, line in enumerate(lines)
                       if line.startswith(MATCH_PREFIX) and re.search(rf"[=,]{device}:\d+[, ]", line)]
            if len(members) != 1:
                raise ValueError(f"{len(members)} match lines name member {device}, not one")
            lines[members[0]] = re.sub(rf"([=,]{device}:)\d+", rf"\g<1>{ratio}", lines[members[0]])
    return _copy(source, target, change)
