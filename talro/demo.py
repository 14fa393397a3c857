# ==============================================================================
# demo.py  Decoded hit of the one-hit channel demonstration
# ==============================================================================

import sys

from .channel import ChannelError, evaluate, read_record, report, run_folder


def main(argv=None):
    try:
        record = read_record(run_folder(argv), "channel.txt", hits=1)
        results = evaluate(record, indices=[0])
    except (OSError, ChannelError) as error:
        print(f"demo: {error}", file=sys.stderr)
        return 1

    print(report(results))
    print(f"bad_hits = {sum(1 for result in results if result.reasons)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
