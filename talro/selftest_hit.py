# ==============================================================================
# selftest_hit.py  The first hit after a self-test
# ==============================================================================

import sys

from .channel import ChannelError, evaluate, read_record, report, run_folder


def main(argv=None):
    try:
        record = read_record(run_folder(argv), "selftest_hit.txt", hits=1, startup=False)
        results = evaluate(record, indices=[0])
    except (OSError, ChannelError) as error:
        print(f"selftest_hit: {error}", file=sys.stderr)
        return 1

    print(report(results))
    print(f"hit_wrong = {sum(1 for result in results if result.reasons)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
