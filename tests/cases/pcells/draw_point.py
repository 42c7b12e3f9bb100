# Worker of the variant grid test. It reads one point a line as JSON [kind, wn, wp, l, stack, fingers] and answers
# each with one JSON line, so that the test can time out a point by ending this process.
import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "pcells" / "python"))

import bosk  # noqa: E402
from bosk import template  # noqa: E402

shared_template = template.load()
for line in sys.stdin:
    point = json.loads(line)
    start = time.perf_counter()
    try:
        cell = bosk.generate(*point, template=shared_template)
        answer = {"status": "drawn", "columns": cell.info().columns}
    except bosk.ParameterError as error:
        answer = {"status": "refused", "message": str(error)}
    except Exception as error:  # noqa: BLE001
        answer = {"status": "error", "message": f"{type(error).__name__}: {error}"}
    answer["seconds"] = round(time.perf_counter() - start, 4)
    sys.stdout.write(json.dumps(answer) + "\n")
    sys.stdout.flush()
