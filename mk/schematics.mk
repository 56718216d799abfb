# Leaf schematics

.PHONY: schematics

# Rewrite every xschem/*.sch from its design module in tools/schematics
schematics:
	$(PYTHON) -m tools.schematics
