deck expansion test
.include "$SIGNOFF_HEADER"
.include $ROOT/tests/cases/model_deck_inner.spice
vwide wide_source 0 pwl(0 0 1u 1.8)
.control
op
.endc
.end
