# Spread of the Monte Carlo runs of one condition set, as the rows of the specification state it
import statistics

# figure of the bench -> (row, statistic)
ROWS = {
    "offset": ("offset_sigma", "sigma"),
    "gain_1k": ("iz_ix_sigma", "sigma/mean"),
}


def postprocess(results, conditions):
    figures = [name for name in results if name in ROWS]
    if len(figures) != 1:
        raise ValueError(f"sigma.py: expected one of {', '.join(ROWS)} among the results, got {', '.join(results) or 'none'}")
    figure = figures[0]
    values = results[figure]
    if len(values) < 2:
        raise ValueError(f"sigma.py: {len(values)} runs of {figure}, at least two are needed")
    row, statistic = ROWS[figure]
    sigma = statistics.stdev(values)
    if statistic == "sigma/mean":
        sigma /= statistics.mean(values)
    return {row: [sigma]}
