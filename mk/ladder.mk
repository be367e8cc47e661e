PYTHON ?= python3

.PHONY: ladder

ladder:
	$(PYTHON) model/ladder.py --order 3 --ripple-db 0.5 --gm 12.5e-6 --edge 1e6
