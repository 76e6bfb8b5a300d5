import sys

from . import dc, stress
from .records import RecordError


def main():
    stress.main()
    dc.main()


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ValueError) as error:
        sys.exit(f"dc_boot: {error}")
