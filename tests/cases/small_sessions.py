import sys

from impel import cli
from impel.verify import transient

# impel with fewer transients per ngspice session, so that a small cell keeps every worker and its own ngspice busy
transient.POINTS_PER_SESSION = int(sys.argv[1])
sys.exit(cli.main(sys.argv[2:]))
