import os

from sokel import measure

run = os.environ.get("SIGNOFF_DIR", ".")
result = {}
for ctrim in (0, 4, 7):
    for ftrim in (0, 63):
        frequency, (magnitude,) = measure.read_columns(os.path.join(run, f"tuning_c{ctrim}_f{ftrim}.txt"), 1)
        result[ctrim, ftrim] = measure.resonance(frequency, magnitude)

print(f"span_ratio = {result[4, 63][0] / result[4, 0][0]:.4f}")
extremes = [(ctrim, ftrim) for ctrim in (0, 7) for ftrim in (0, 63)]
print(f"q_max = {max(result[code][2] for code in extremes):.4f}")
print(f"q_min = {min(result[code][2] for code in extremes):.4f}")
print(f"f0_lowest_khz = {result[7, 0][0] / 1e3:.3f}")
print(f"f0_highest_khz = {result[0, 63][0] / 1e3:.3f}")
