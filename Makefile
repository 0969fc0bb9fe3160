PYTHON ?= python3

.PHONY: all tables test loop signoff clean

all: tables

tables:
	cd tools && $(PYTHON) tables.py

clean:
	rm -rf build
