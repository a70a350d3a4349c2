import sys

from measure.errors import MeasureError
from model.bench import main
from model.errors import ModelError

try:
    main()
except (ModelError, MeasureError) as error:
    print(f"model: {error}", file=sys.stderr)
    sys.exit(1)
