#!/usr/bin/env bash
# scripts/install-gnuplot.sh -- the plotting tool of the mismatch pictures
# (make mismatch-png): gnuplot, from Debian's gnuplot-nox package (the
# project runs it; nothing else of it is used).  Does nothing when gnuplot
# is on PATH; otherwise installs it with apt-get (as root) or says what to do.
set -eu
if command -v gnuplot >/dev/null 2>&1; then
  exit 0
fi
if [ "$(id -u)" = 0 ] && command -v apt-get >/dev/null 2>&1; then
  DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox
  command -v gnuplot >/dev/null 2>&1 && exit 0
fi
echo "install-gnuplot: gnuplot is not installed and could not be installed here; install Debian's gnuplot-nox (apt-get install gnuplot-nox) and run make mismatch-png again" >&2
exit 1
