"""How many cores this process may use: the affinity mask, not the machine's count (CI and a
`taskset` run get fewer than os.cpu_count() says)."""
import os


def available() -> int:
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except (AttributeError, OSError):
        return os.cpu_count() or 2
