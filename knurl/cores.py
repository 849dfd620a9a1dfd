"""How many cores this process may use: the affinity mask, not the machine's count (CI and a
`taskset` run get fewer than os.cpu_count() says), and no more than $KNURL_CORES where a parent
shares its cores out (a pytest worker, a lab of `knurl grade`)."""
import os


def available() -> int:
    try:
        n = max(1, len(os.sched_getaffinity(0)))
    except (AttributeError, OSError):
        n = os.cpu_count() or 2
    share = os.environ.get("KNURL_CORES", "")
    if share.isdigit() and int(share) > 0:
        n = min(n, int(share))
    return n
