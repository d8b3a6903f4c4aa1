PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: rules
rules: $(LAYOUTS)
	$(PYTHON_EXE) rules/check_rules.py $(LAYOUTS)
