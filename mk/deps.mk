# ============================================================================
# deps.mk  Debian packages of the build, benches and tests
# ============================================================================
DEBIAN_PACKAGES := g++ make python3-numpy python3-scipy python3-matplotlib python3-pytest
PYTHON_MODULES  := numpy scipy matplotlib pytest

.PHONY: deps

# A fresh machine's /usr/bin/python3 has NumPy alone, so every entry point that runs
# Python starts here. apt-get runs only when a module or g++ is missing.
deps:
	@if command -v g++ >/dev/null && $(PYTHON) -c "import $(subst $(space),$(comma),$(PYTHON_MODULES))" 2>/dev/null; then \
	    echo "deps: $(DEBIAN_PACKAGES) present"; \
	else \
	    echo "deps: installing $(DEBIAN_PACKAGES)"; \
	    if [ "$$(id -u)" -eq 0 ]; then apt=apt-get; else apt="sudo apt-get"; fi; \
	    $$apt update -qq && DEBIAN_FRONTEND=noninteractive $$apt install -y -qq $(DEBIAN_PACKAGES) >/dev/null; \
	    $(PYTHON) -c "import $(subst $(space),$(comma),$(PYTHON_MODULES))"; \
	fi
