#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402

CODES = [72, 88, 104, 120, 136]
CONTROLS = [0.20, 0.35, 0.50]


def main():
    rows = []
    try:
        env = deck.environment()
        ring = deck.RING_GUESS
        for code in CODES:
            for control in CONTROLS:
                frequency, ring = deck.ring_frequency(env, code, control, ring)
                rows.append((code, control, frequency))
    except deck.BenchError as error:
        deck.fail("tuning", str(error))
    for code, control, frequency in rows:
        print(f"f_{code}_{round(control * 1000)}_ghz = {frequency / 1e9:.4f}")
    lines = ["code,vctrl_v,frequency_ghz"] + [f"{code},{control:.3f},{frequency / 1e9:.5f}" for code, control, frequency in rows]
    (env["folder"] / "tuning.csv").write_text("\n".join(lines) + "\n")
    print(f"tuning_low_ghz = {min(f for _, _, f in rows) / 1e9:.4f}")
    print(f"tuning_high_ghz = {max(f for _, _, f in rows) / 1e9:.4f}")


if __name__ == "__main__":
    main()
