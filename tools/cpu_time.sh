#!/bin/bash
# runs a command and prints the user and system time of every process that it waited for
"$@"
status=$?
record=$(mktemp)
times > "$record"
tail -n 1 "$record" | awk '
    function seconds(text,  parts) { split(text, parts, "m"); return parts[1] * 60 + parts[2] }
    { used = seconds($1); kernel = seconds($2)
      printf "make test CPU time: %.1f min (user %.1f, system %.1f), budget 180 min\n",
          (used + kernel) / 60, used / 60, kernel / 60 }'
rm -f "$record"
exit $status
