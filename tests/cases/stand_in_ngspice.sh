#!/bin/bash
# =============================================================================
# stand_in_ngspice.sh : ngspice stand-in for the command-line tests
# =============================================================================
# ASQ_STAND_IN picks the behaviour of a batch run
#   sleep    writes its process id to ASQ_STAND_IN_DIR and sleeps
#   vanish   removes itself after printing its version
#   steps    logs that every point reached its step count limit, and exits 0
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
    steps)
        touch "$ASQ_STAND_IN_DIR/ran.$$"
        awk '/^echo asqcrit-point-begin/ { print $2, $3 }
             /^stop after/               { limit = $3 }
             /^echo asqcrit-point-end/   { print "asqcrit step count limit of " limit " time points reached"
                                           print $2, $3 }' "${@: -1}" > "$3"
        exit 0
        ;;
    *)
        touch "$ASQ_STAND_IN_DIR/ran.$$"
        exit 1
        ;;
esac
