# Offset of the mismatch samples of one corner: abs(mean) plus 3 sigma, in V, and the samples in mV for
# the histogram, whose axis CACE labels with the unit of the variable without scaling the data.
import math

SAMPLES = 40


def postprocess(results, conditions):
    values = results.get("vos")
    if values is None:
        raise Exception("no offset samples: the template wrote no 'vos' column")
    if len(values) != SAMPLES:
        raise Exception(f"{len(values)} offset samples, not {SAMPLES}")

    seeds = sorted(int(float(seed)) for seed in conditions.get("iterations", []))
    if seeds != list(range(1, SAMPLES + 1)):
        raise Exception(f"the samples' seeds are {seeds}, not 1 to {SAMPLES}")

    samples = []
    for index, value in enumerate(values):
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise Exception(f"offset sample {index + 1} is '{value}', not a number")
        if not math.isfinite(number):
            raise Exception(f"offset sample {index + 1} is {number}")
        samples.append(number)

    mean = sum(samples) / SAMPLES
    sigma = math.sqrt(sum((x - mean) ** 2 for x in samples) / (SAMPLES - 1))
    return {"offset": [abs(mean) + 3 * sigma], "vos_mv": [x * 1e3 for x in samples]}
