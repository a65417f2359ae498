#!/bin/bash
# =============================================================================
# stand_in_ngspice.sh : ngspice stand-in for the command-line tests
# =============================================================================
# ASQ_STAND_IN picks the behaviour of a batch run
#   sleep    writes its process id to ASQ_STAND_IN_DIR and sleeps
#   vanish   removes itself after printing its version
#   other    marks that a deck was run and fails
if [ "${1:-}" = "-v" ]; then
    echo "** ngspice-0 : stand-in for tests"
    [ "${ASQ_STAND_IN:-}" = "vanish" ] && /bin/rm -f "$0"
    exit 0
fi

case "${ASQ_STAND_IN:-}" in
    sleep)
        echo $$ > "$ASQ_STAND_IN_DIR/ngspice.$$"
        exec sleep 600
        ;;
    *)
        touch "$ASQ_STAND_IN_DIR/ran.$$"
        exit 1
        ;;
esac
