#!/bin/sh
# A stand-in of a program that Zibel runs (tests/cli.test): it must never
# be reached, since every case of the test is refused before a job starts.
echo "stand-in $0 of tests/cli.test was run" >&2
exit 1
