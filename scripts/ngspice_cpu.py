"""CPU seconds of the ngspice process that runs this script from a deck's shell command.

ngspice cannot put its own CPU time in a vector, so its user plus system time is read from /proc.
A sh process may sit between ngspice and this script, hence the walk up one parent.

    shell python3 $ROOT/scripts/ngspice_cpu.py save FILE
        writes the CPU seconds so far to FILE
    shell python3 $ROOT/scripts/ngspice_cpu.py report PERIODS [FILE]
        prints cpu_s, the CPU seconds so far (less those saved in FILE), and cpu_s_per_period
"""

import os
import sys


def ngspice_cpu_seconds():
    pid = os.getppid()
    for _ in range(2):
        with open(f"/proc/{pid}/stat") as handle:
            text = handle.read()
        # the command name is in parentheses and may hold spaces; the fields after it are plain
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        if "ngspice" in name:
            # utime and stime, fields 14 and 15 of stat, are 11 and 12 counted from the state at 0
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        pid = int(fields[1])
    raise RuntimeError("no ngspice process above this script")


def main(argv):
    if len(argv) == 3 and argv[1] == "save":
        with open(argv[2], "w") as handle:
            handle.write(f"{ngspice_cpu_seconds()}\n")
        return 0
    if len(argv) in (3, 4) and argv[1] == "report":
        seconds = ngspice_cpu_seconds()
        if len(argv) == 4:
            with open(argv[3]) as handle:
                seconds -= float(handle.read())
        print(f"cpu_s = {seconds:.1f}")
        print(f"cpu_s_per_period = {seconds / float(argv[2]):.2f}")
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
