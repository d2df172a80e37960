"""Entry point: python -m ignel STEP ..."""
from ignel.cli import main

raise SystemExit(main())
