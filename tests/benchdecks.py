"""Stand-in decks that carry a bench's own lines, and a small link for the model tests."""

import os
from pathlib import Path

from hipvue import link


def block(text, label):
    """Lines from `label` to the next blank line or .endc."""
    lines = text.splitlines()
    start = lines.index(label)
    found = []
    for line in lines[start:]:
        if not line.strip() or line.strip() == ".endc":
            break
        found.append(line)
    return found


def kit_deck(folder, case, osdi_name, name=None, edit=None):
    """The case deck in `folder` with the kit's OSDI model that its devices need."""
    # rppd is an r3_cmc device and the MOS models are PSP, which ngspice loads before the netlist
    pdk = os.environ["PDK_ROOT"]
    osdi = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / osdi_name
    assert osdi.is_file(), f"{osdi} not found"
    (folder / ".spiceinit").write_text(f"osdi '{osdi}'\nset num_threads=1\n")
    text = case.read_text().replace("$PDK_ROOT", pdk)
    if edit:
        text = edit(text)
    deck = folder / (name or case.name)
    deck.write_text(text)
    return deck


def link_params(cursors, pre=0, **changes):
    """Linear DAC tables, no offsets: 5 mV a tap step, 1 mV an offset step."""
    values = dict(
        cursors=list(cursors), pre=pre,
        tap1_v=[0.005 * m for m in range(32)] + [-0.005 * m for m in range(32)],
        tap2_v=[0.005 * m for m in range(32)] + [-0.005 * m for m in range(32)],
        ofs_v=[[0.001 * m for m in range(32)] + [-0.001 * m for m in range(32)]] * 2,
        thr_v=[0.0025 * m for m in range(128)],
        dtrim_v=[[0.002 * m for m in range(16)] + [-0.002 * m for m in range(16)]] * 2,
        summer_offset_v=[0.0, 0.0], squelch_offset_v=[0.0, 0.0],
        data_slicer_offset_v=[0.0, 0.0], error_slicer_offset_v=[0.0, 0.0])
    values.update(changes)
    return link.LinkParams(**values)
