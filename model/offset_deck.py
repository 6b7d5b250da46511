"""Types out decks/offset.sp, the sense amplifiers' offset bench: python3 -m model.offset_deck"""
import sys
from pathlib import Path

from sizing.decks import offset_search, sense_names

AMPLIFIERS = 32
SAE_DELAY = 0.1e-9
SETTLE = 0.7e-9
STEP = 10e-12
DECK = Path(__file__).resolve().parent / "decks" / "offset.sp"


def circuit(names):
    lines = [
        "* sense-amplifier offset, 32 amplifiers each with its own mismatch draw",
        "* (typed out by model/offset_deck.py)",
        "",
        "* supplies",
        "vsup vdd 0 {vdd}",
        "vper vddp 0 {vdd}",
        "",
        "* sae with a 50 ps edge; blb of every amplifier at vdd - 50 mV, bl set apart",
        "* by the amplifier's own step",
        f"vsae sae 0 pulse(0 {{vdd}} {SAE_DELAY:g} 50p 50p 1.8n 10n)",
        "vcm cm 0 {vdd - 0.05}",
    ]
    for name in names:
        lines += [f"vd_{name} in_{name} cm 0",
                  f"{name} in_{name} cm sae q_{name} vddp vdd 0 sense_amp"]
    return lines + [""]


def control(names):
    lines = [".control", "set num_threads=1"]
    lines += offset_search(names, settle=SAE_DELAY + SETTLE, step=STEP)
    lines += ["* offsets, mV"]
    for index, name in enumerate(names):
        lines += [f"let offset{index}_mv = 500 * ($lo_{name} + $hi_{name})",
                  f"print offset{index}_mv"]
    each = [f"offset{index}_mv" for index in range(len(names))]
    lines += ["* mean and sample sigma",
              f"let offset_mean_mv = ({' + '.join(each)}) / {len(each)}",
              "let squares = " + " + ".join(f"({name} - offset_mean_mv)^2" for name in each),
              f"let offset_sigma_mv = sqrt(squares / {len(each) - 1})",
              "print offset_mean_mv offset_sigma_mv"]
    return lines + [".endc", ".end"]


def deck():
    names = sense_names(AMPLIFIERS)
    return "\n".join(circuit(names) + control(names)) + "\n"


if __name__ == "__main__":
    if sys.argv[1:] == ["--check"]:
        sys.exit(0 if DECK.read_text() == deck() else f"{DECK} differs from model/offset_deck.py")
    DECK.write_text(deck())
