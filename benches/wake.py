# =============================================================================
# wake.py -- wake at 40 and 200 mV peak, ends of the temperature range
# =============================================================================

from benches.common import figure, main
from benches.settle import wake_parts


def bench(detector):
    times = wake_parts(detector, ("40mv", "200mv"), ("40mv",))
    figure("time_40mv_us", max(times["40mv"]) * 1e6)
    figure("time_200mv_us", max(times["200mv"]) * 1e6)


if __name__ == "__main__":
    main(bench)
