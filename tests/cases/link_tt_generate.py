"""Writes the logic bench's link parameters (link_tt_*.json) beside this file."""

from pathlib import Path

from hipvue.link import LinkParams, signed, with_timing
from hipvue.logicbench import HAND_CENTRE_STEP, HAND_DELAY_S, HAND_LATENCY_WORDS

HERE = Path(__file__).resolve().parent

TAP_STEP_V = 4.5e-3
OFS_STEP_V = 1.3e-3
THR_STEP_V = 2.5e-3
DTRIM_STEP_V = 2.0e-3
NOISE_V = 2.0e-3

SOURCE = ("Hand-set from the first lane's figures at tt on the schematic: cursors at the summer "
          "output, DAC steps (tap 4.5 mV, offset 1.3 mV, threshold 2.5 mV, data trim 2 mV), "
          "offsets of a few mV and 2 mV rms noise. The pulse is a monotone cubic through the "
          "cursors, the deskew table 128 steps of 20 ps from 300 ps, the skew puts the eye centre "
          "at step 64, and the latency is 2 words; none of these is measured. Written by "
          "tests/cases/link_tt_generate.py. ")

# pulse at the summer output in mV, one precursor, then the main cursor and the postcursors,
# and the CTLE code of the channel's mode
CHANNELS = {
    "cable": ([20, 200, 90, 35, 12, 5], 7, "15 dB cable: main 200 mV, postcursors 45% and 18%, precursor 10%."),
    "flex": ([15, 290, 40, 60, 10], 2, "4 dB flex at its own CTLE code: main 290 mV, connector echo at two UI."),
    "cable25": ([6, 60, 40, 25, 8, 5, 4, 2, 2], 7, "25 dB channel: main 60 mV with a long tail; "
                "the eye beyond two taps opens to about half the main cursor."),
    "pinned": ([20, 400, 120, 40, 10], 7, "Main cursor of 400 mV, beyond the threshold DAC's 317 mV."),
    "dfe": ([12, 200, 100, 60, 30, 8], 7, "Shut without the DFE: h1 50% and h2 30% of the 200 mV main "
            "cursor, 210 mV of intersymbol interference in all, 50 mV left beyond the two taps."),
}


def table(width, step):
    return [signed(code, width) * step for code in range(1 << width)]


def params(cursors_mv, boost, note):
    link = LinkParams(
        cursors=[c * 1e-3 for c in cursors_mv],
        pre=1,
        tap1_v=table(6, TAP_STEP_V),
        tap2_v=table(6, TAP_STEP_V),
        ofs_v=[table(6, OFS_STEP_V), table(6, OFS_STEP_V)],
        thr_v=[code * THR_STEP_V for code in range(128)],
        dtrim_v=[table(5, DTRIM_STEP_V), table(5, DTRIM_STEP_V)],
        summer_offset_v=[3.0e-3, -2.0e-3],
        squelch_offset_v=[4.0e-3, -3.0e-3],
        data_slicer_offset_v=[2.5e-3, -4.0e-3],
        error_slicer_offset_v=[-3.0e-3, 1.5e-3],
        noise_rms_v=NOISE_V,
        cal_offset_ohm=0.8,
        source=SOURCE + note,
        boost=boost,
    )
    return with_timing(link, HAND_CENTRE_STEP, HAND_DELAY_S, HAND_LATENCY_WORDS)


def main():
    for name, (cursors_mv, boost, note) in CHANNELS.items():
        params(cursors_mv, boost, note).save(HERE / f"link_tt_{name}.json")


if __name__ == "__main__":
    main()
