# ----------------------------------------------------------------------------
# tools.mk   tools of the long runs, checked before they start
# ----------------------------------------------------------------------------

.PHONY: plot-tools

# The plots come after runs of half an hour or more, so gnuplot is installed
# from Debian's packages first where it is missing, and the run is refused
# when it cannot be.
plot-tools:
	@if command -v gnuplot >/dev/null; then \
	    echo "plot-tools: gnuplot found at $$(command -v gnuplot)"; \
	else \
	    echo "plot-tools: gnuplot is missing, installing Debian's gnuplot-nox"; \
	    if [ "$$(id -u)" -ne 0 ]; then \
	        echo "plot-tools: installing needs root; install gnuplot-nox and run again" >&2; exit 1; \
	    fi; \
	    apt-get update -qq && apt-get install -y -qq --no-install-recommends gnuplot-nox \
	        || { echo "plot-tools: gnuplot-nox could not be installed" >&2; exit 1; }; \
	    command -v gnuplot >/dev/null || { echo "plot-tools: no gnuplot after the install" >&2; exit 1; }; \
	fi
