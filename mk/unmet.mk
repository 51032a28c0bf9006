# mk/unmet.mk -- the spec's figures and inventory against the build (issue 18).
#   make unmet                 every check, then reports/unmet.txt: each figure of
#                              spec/targets.tcl not met and each item of
#                              spec/inventory.tcl not built (tcl/icary/unmet.tcl)
#   make release VERSION=x.y   refuses while reports/unmet.txt holds a row;
#                              otherwise tags vx.y and packs the views under
#                              build/release/x.y/
# make test runs `unmet` as its last stage and prints the list before its
# "N passed, N failed" line.
.PHONY: unmet release
unmet: checks
	$(TCLSH) scripts/unmet.tcl write reports/unmet.txt

release: unmet
	$(TCLSH) scripts/unmet.tcl release "$(VERSION)" reports/unmet.txt $(abspath $(B))/release

# the CI run measured on a clean clone on two cores (about 31 minutes; run
# before a landing, outside make test) -> reports/ci-times.txt,
# whose clean_clone_s the spec's ci_goal / ci_limit figures read
CI_CPUS ?= 0,1
.PHONY: ci-record
ci-record:
	$(TCLSH) scripts/ci_record.tcl reports/ci-times.txt $(CI_CPUS)
