# table.tcl --
#
#	The one table of Zibel's jobs: each subcommand of bin/zibel with its
#	options, their defaults, its help, what it checks before it starts,
#	what it builds and the command that runs it.  The command line
#	(zibel::cli) reads it for help, parsing and checks; the dispatcher
#	(zibel::main) for what a job builds and runs.
#
#	Data representation: the option table (optionTable) holds per option
#	a dict arg (the name of its value) and text (its help); the job table
#	(jobTable) holds per job a dict
#	    summary  one line for the overview
#	    text     the paragraph of the job's own help (%CELLS% and %HBT%
#	             stand for the cells Zibel builds and the corners with an
#	             npn13G2 table)
#	    options  option -> default, in the order help lists them; the
#	             default of -out is "out", the folder out/ of the
#	             repository; an empty -corner of hbt means every corner
#	             the job has built
#	    kit      1 when the job reads the kit (PDK and PDK_ROOT are
#	             checked), 0 otherwise
#	    tools    the programs it runs, looked for on PATH before it starts
#	    drawn    programs looked for only when the job draws its pictures,
#	             after its checks are saved
#	    out      write (made and probed), read (checked, not made) or none
#	    unbuilt  what is said of a corner of the table it has not built
#	    built    a command whose result is the corners the job has built
#	    builds   the parts the job builds (zibel::stage): a list of {part
#	             where}, where "job" for the job's corners (its -corner;
#	             for hbt without -corner, every corner it has built) or
#	             "hbt" for every corner with an npn13G2 table
#	    seeds    the parts in place that the job reads, as builds
#	    steps    the proc of zibel::main that runs the job: its
#	             arguments are the job's corner dicts and its cells

namespace eval zibel::jobs {
    namespace export names job option options built
    namespace ensemble create

    # Each option once: the name of its value and what it means.
    variable optionTable {
	-corner {
	    arg CORNER
	    text {the corner to run at: a row of the corner table (Zibel
		specification, section 1.2: %CORNERS%). A job runs only at
		the corners it has built (listed with each job).}
	}
	-out {
	    arg DIR
	    text {the output folder; relative to the current folder. A job
		that writes makes it when missing and first creates and
		removes a file in it; unmet only reads it.}
	}
	-cells {
	    arg {{CELL ...}}
	    text {the cells, as one Tcl list in one word (-cells
		{sg13g2_inv_1 sg13g2_buf_8}): cells that Zibel builds
		(%CELLS%), each once; sg13g2_inv_1, whose effort lines give
		tau, is characterised too when the list lacks it.  Checks
		that need a cell the list lacks (the timed path of
		sta/chain4.v, Yosys's mapping, report_power) are rows "not
		run" on the list of unmet figures of these results.}
	}
	-set {
	    arg SET
	    text {which cases: sample, a fixed sample that CI runs, or all,
		the whole set of cases (the command that makes the figures
		of the closing notes and the report).}
	}
	-ci-seconds {
	    arg S
	    text {the wall time in seconds of the CI run that made the
		results, a whole number, given with -ci-cores (bash .ci/run
		gives both); the list then judges ci_minutes (Zibel
		specification, section 4.1). Without them ci_minutes stands on
		the list as not measured.}
	}
	-ci-cores {
	    arg N
	    text {the number of cores of that CI run, a whole number of at
		least 1, given with -ci-seconds.}
	}
    }

    variable jobTable {
	run {
	    summary {the main job: the cells, the npn13G2 tables, the BiCMOS figures}
	    text {Characterises the cells that Zibel builds (%CELLS%) at the
		corner, writes their Liberty files under OUT/CORNER/ and signs
		them off (checks.txt, report.md, plots/); makes the npn13G2
		look-up tables and their proofs at %HBT% (OUT/C/hbt/, whatever
		-corner names); measures the BiCMOS buffers' figures at the
		corner and signs them off (OUT/CORNER/bicmos/); runs the
		pull-up predictor's sample of cases and the supply sweep's
		(OUT/CORNER/predictor/, supply/; the predict job runs all of
		them). Prints every figure of the sign-off with its limit and
		verdict; exits 1 when a gate fails.}
	    options {-corner typ -out out}
	    kit 1
	    tools {ngspice magic xargs sta yosys}
	    drawn {gnuplot}
	    out write
	    built {list typ}
	    builds {{cells job} {bicmos job} {hbt hbt} {predictor job} {supply job}}
	    seeds {}
	    steps Run
	}
	cells {
	    summary {the cells alone: characterise, write and sign off}
	    text {Characterises the cells at the corner, writes their Liberty
		files and signs them off, as run does for its cells: all that
		Zibel builds, or those that -cells names. Writes under
		OUT/CORNER/; exits 1 when a gate fails.}
	    options {-corner typ -out out -cells {}}
	    kit 1
	    tools {ngspice magic xargs sta yosys}
	    drawn {gnuplot}
	    out write
	    built {list typ}
	    builds {{cells job}}
	    seeds {}
	    steps Cells
	}
	char {
	    summary {characterise the cells and write their Liberty files only}
	    text {Characterises the cells at the corner and writes their
		Liberty files only (OUT/CORNER/VIEW/CELL.lib, one library per
		view, effort.txt); no sign-off. Prints each file written.}
	    options {-corner typ -out out -cells {}}
	    kit 1
	    tools {ngspice magic}
	    drawn {}
	    out write
	    built {list typ}
	    builds {{cells job}}
	    seeds {}
	    steps Char
	}
	check {
	    summary {sign off the Liberty files already written}
	    text {Signs off the files that char, cells or run wrote under
		OUT/CORNER/: every check again, with its own ngspice decks,
		OpenSTA and Yosys; writes OUT/CORNER/checks.txt and report.md.
		Exits 1 when a gate fails.}
	    options {-corner typ -out out}
	    kit 1
	    tools {ngspice xargs sta yosys}
	    drawn {gnuplot}
	    out write
	    built {list typ}
	    builds {{cells job}}
	    seeds {{cells job}}
	    steps Check
	}
	bicmos {
	    summary {the BiCMOS buffers' figures and their sign-off alone}
	    text {Measures the BiCMOS buffers' own figures at the corner (V_D,
		f0, the static levels, the sizing sweep, the loads at which
		each is faster than sg13g2_buf_16 and sg13g2_inv_4) and signs
		them off: OUT/CORNER/bicmos/figures.dict, report.md,
		checks.txt, pictures. Exits 1 when a row fails.}
	    options {-corner typ -out out}
	    kit 1
	    tools {ngspice xargs}
	    drawn {gnuplot}
	    out write
	    built {list typ}
	    builds {{bicmos job}}
	    seeds {}
	    steps Bicmos
	}
	hbt {
	    summary {the npn13G2 look-up tables and their proofs alone}
	    text {Makes the npn13G2 look-up tables and their proofs: per
		corner OUT/CORNER/hbt/npn13G2.tsv, report.md, checks.txt and
		pictures, at every corner with an HBT section of its own
		(%HBT%), or at the one that -corner names. Exits 1 when a
		proof fails.}
	    options {-corner {} -out out}
	    kit 1
	    tools {ngspice xargs}
	    drawn {gnuplot}
	    out write
	    unbuilt {has no npn13G2 table: the hbt job has built %BUILT% (one
		table per HBT section of the corner table)}
	    built {zibel::hbt corners}
	    builds {{hbt job}}
	    seeds {}
	    steps Hbt
	}
	predict {
	    summary {the pull-up predictor against ngspice, and the supply where T3 vanishes}
	    text {After the bicmos and hbt jobs (the buffers' V_D and f0 and the
		npn13G2 tables are inputs): the pull-up
		predictor of "Analytical Delay-Time Modeling of BiCMOS Buffers"
		(T1, T2, T3, high injection) against ngspice over cases that
		are not the characterisation's, with histograms of the error
		(OUT/CORNER/predictor/), and the supply below which Q2 never
		turns on in a pull-up, from ngspice and from the predictor
		(OUT/CORNER/supply/). Not a pass mark: the figures are shown.
		run makes the sample of -set.}
	    options {-corner typ -out out -set sample}
	    kit 1
	    tools {ngspice xargs}
	    drawn {gnuplot}
	    out write
	    built {list typ}
	    builds {{predictor job} {supply job}}
	    seeds {{bicmos job} {hbt hbt}}
	    steps Predict
	}
	unmet {
	    summary {print the list of unmet figures}
	    text {Prints the list of unmet figures (Zibel specification,
		section 4.7) from what the other jobs wrote under OUT and the
		kit's Liberty; a file that is missing stands on the list. Runs
		no program and writes nothing.}
	    options {-out out -ci-seconds {} -ci-cores {}}
	    kit 1
	    tools {}
	    drawn {}
	    out read
	    built {list}
	    builds {}
	    seeds {}
	    steps Unmet
	}
	bench {
	    summary {after a run: runs and wall time per cell beside a brute-force sweep}
	    text {After a run: prints the ngspice runs and wall time per cell
		beside a brute-force sweep of sg13g2_inv_1 on the kit's grid
		(run now, under OUT/CORNER/runs/bench_brute/), and how each
		table fares at the unseen points.}
	    options {-corner typ -out out}
	    kit 1
	    tools {ngspice xargs}
	    drawn {}
	    out write
	    built {list typ}
	    builds {{bench job}}
	    seeds {{cells job}}
	    steps Bench
	}
	spec {
	    summary {refresh docs/SPECIFICATION.md from ../shared/SPECIFICATION.md}
	    text {Copies the Zibel specification from
		../shared/SPECIFICATION.md, beside the repository, over
		docs/SPECIFICATION.md. Takes no option.}
	    options {}
	    kit 0
	    tools {}
	    drawn {}
	    out none
	    built {list}
	    builds {}
	    seeds {}
	    steps Spec
	}
    }
}

# zibel::jobs::names --
# Result: the names of the jobs, in the order help lists them.
proc zibel::jobs::names {} {
    variable jobTable
    dict keys $jobTable
}

# zibel::jobs::job --
#	A job's row.
# Arguments: job, a name of names.
# Result: the job's dict.
# Errors: ZIBEL JOB naming the job when it is not in the table.
proc zibel::jobs::job {job} {
    variable jobTable
    if {![dict exists $jobTable $job]} {
	return -code error -errorcode [list ZIBEL JOB $job] \
	    "unknown job \"$job\": the jobs are [join [names] {, }]"
    }
    dict get $jobTable $job
}

# zibel::jobs::option --
# Arguments: name, an option (-corner, ...).
# Result: the option's dict (arg, text).
proc zibel::jobs::option {name} {
    variable optionTable
    dict get $optionTable $name
}

# zibel::jobs::options --
# Result: the option table, option -> dict, in the order help lists them.
proc zibel::jobs::options {} {
    variable optionTable
    return $optionTable
}

# zibel::jobs::built --
#	The corners a job has built.
# Arguments: job.
# Result: list of corner names.
proc zibel::jobs::built {job} {
    package require zibel::hbt
    {*}[dict get [job $job] built]
}

package provide zibel::jobs 0.1
