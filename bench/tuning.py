#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import settle  # noqa: E402

CODES = [72, 88, 104, 120, 136]
CONTROLS = [0.20, 0.35, 0.50]


def main():
    env = settle.environment()
    rows = []
    ring = settle.RING_GUESS
    for code in CODES:
        for control in CONTROLS:
            frequency, ring = settle.ring_frequency(env, code, control, ring)
            rows.append((code, control, frequency))
            print(f"f_{code}_{round(control * 1000)}_ghz = {frequency / 1e9:.4f}")
    lines = ["code,vctrl_v,frequency_ghz"] + [f"{code},{control:.3f},{frequency / 1e9:.5f}" for code, control, frequency in rows]
    (env["folder"] / "tuning.csv").write_text("\n".join(lines) + "\n")
    low = min(f for _, _, f in rows)
    high = max(f for _, _, f in rows)
    print(f"tuning_low_ghz = {low / 1e9:.4f}")
    print(f"tuning_high_ghz = {high / 1e9:.4f}")


if __name__ == "__main__":
    main()
