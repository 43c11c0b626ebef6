"""Entry point shared by the bench post-processing scripts."""
import os
import pathlib
import sys


def run(main, bench):
    """Calls main(folder, vdd) for the signoff run folder; any measurement error fails the run."""
    try:
        main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")), float(os.environ["SIGNOFF_VDD"]))
    except (ValueError, KeyError) as error:
        print(f"{bench} figures failed: {error}", file=sys.stderr)
        sys.exit(1)
