# ============================================================================
# merge.py  parallel kit devices joined for simulation
# ============================================================================
"""A copy of a bench's netlist in which parallel kit devices are one instance.

Magic extracts every finger of the pump array as its own device, and its
dummies with all four terminals on one net. Each such device costs a BSIM4
evaluation at every Newton iteration, and the array's 194 transistors were a
fifth of a conversion's device-load time. Devices of one model and size on the
same four nets, in the same drain and source order, carry the same currents
and charges, so they become one instance with m equal to their count and the
mean of their junction areas and perimeters, whose junction terms are linear in
both. A transistor or capacitor whose terminals are all one net, and parallel
wiring capacitors, are joined or dropped the same way. Copies made with m share
one mismatch draw, so a netlist is used as it is wherever mismatch is on.
"""

import os
import pathlib
import re
import threading

KIT_DEVICE = re.compile(r"^x\S*\s", re.I)
FET = re.compile(r"^sky130_fd_pr__\w*fet\w*$", re.I)
MIM = re.compile(r"^sky130_fd_pr__cap_mim\w*$", re.I)
JUNCTION = ("ad", "as", "pd", "ps")
PLAIN = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
MISMATCH_ON = re.compile(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*1\b")


class MergeError(RuntimeError):
    pass


def _parameters(words):
    found = {}
    for word in words:
        key, sep, value = word.partition("=")
        if not sep or not key or not value:
            raise MergeError(f"{word!r} is not a parameter")
        found[key.lower()] = value
    return found


def _number(text):
    try:
        return float(text)
    except ValueError:
        raise MergeError(f"{text!r} is not a plain number") from None


def merge_body(lines):
    """Device lines of one subcircuit body with parallel devices joined; other lines kept in place."""
    fets, mims, caps, kept = {}, {}, {}, []
    for line in lines:
        words = line.split()
        if len(words) >= 6 and KIT_DEVICE.match(line) and FET.match(words[5]) and "=" not in words[5]:
            nets, kind, params = words[1:5], words[5], _parameters(words[6:])
            if "m" in params or "mult" in params:
                kept.append(line)
                continue
            if len(set(nets)) == 1:
                continue
            shape = tuple(sorted((key, value) for key, value in params.items() if key not in JUNCTION))
            fets.setdefault((tuple(nets), kind, shape), []).append(params)
        elif len(words) >= 4 and KIT_DEVICE.match(line) and MIM.match(words[3]) and "=" not in words[3]:
            nets, kind, params = words[1:3], words[3], _parameters(words[4:])
            if "m" in params or "mult" in params:
                kept.append(line)
                continue
            if nets[0] == nets[1]:
                continue
            key = (tuple(nets), kind, tuple(sorted(params.items())))
            mims[key] = mims.get(key, 0) + 1
        elif len(words) == 4 and words[0][0] in "cC" and PLAIN.fullmatch(words[3]):
            if words[1] == words[2]:
                continue
            pair = tuple(sorted(words[1:3]))
            caps[pair] = caps.get(pair, 0.0) + float(words[3])
        else:
            kept.append(line)

    joined = []
    for index, ((nets, kind, shape), group) in enumerate(fets.items()):
        params = dict(shape)
        for key in JUNCTION:
            present = [one[key] for one in group if key in one]
            if len(present) not in (0, len(group)):
                raise MergeError(f"{kind} on {' '.join(nets)}: {key} is given on some parallel devices only")
            if present:
                params[key] = f"{sum(_number(value) for value in present) / len(present):.6g}"
        if len(group) > 1:
            params["m"] = str(len(group))
        joined.append(f"Xjoined{index} {' '.join(nets)} {kind} " + " ".join(f"{key}={value}" for key, value in params.items()))
    for index, ((nets, kind, shape), count) in enumerate(mims.items()):
        params = dict(shape) | ({"m": str(count)} if count > 1 else {})
        joined.append(f"Xjoinedcap{index} {' '.join(nets)} {kind} " + " ".join(f"{key}={value}" for key, value in params.items()))
    for index, (pair, value) in enumerate(caps.items()):
        joined.append(f"Cjoined{index} {pair[0]} {pair[1]} {value:.6g}")
    return kept[:1] + joined + kept[1:]


def merged_text(text):
    """The netlist text with every subcircuit's parallel devices joined.

    Continuation lines are joined first, so a device split over lines is read whole.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    out, body = [], None
    for line in lines:
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            if body is not None:
                raise MergeError("a .subckt inside another")
            body = [line]
        elif lowered.startswith(".ends"):
            if body is None:
                raise MergeError(".ends without .subckt")
            out += merge_body(body) + [line]
            body = None
        elif body is not None:
            body.append(line)
        else:
            out.append(line)
    if body is not None:
        raise MergeError(f"{body[0].split()[1] if len(body[0].split()) > 1 else 'a subcircuit'} has no .ends")
    return "\n".join(out) + "\n"


def merged(netlist, header, folder):
    """Path of the bench's netlist with parallel devices joined, or the netlist itself where mismatch is on."""
    if MISMATCH_ON.search(pathlib.Path(header).read_text()):
        return pathlib.Path(netlist)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "cells_joined.spice"
    text = merged_text(pathlib.Path(netlist).read_text())
    # A bench can ask again while its own runs read the copy, so the copy is
    # replaced whole, never rewritten in place.
    if not copy.is_file() or copy.read_text() != text:
        partial = folder / f".cells_joined.{os.getpid()}.{threading.get_ident()}"
        partial.write_text(text)
        os.replace(partial, copy)
    return copy
