from illrail.cli import main

raise SystemExit(main())
