# CPU seconds of the children in the output of bash's `times` (user plus system)
function seconds(field,    parts) {
	split(field, parts, /[ms]/)
	return parts[1] * 60 + parts[2]
}
NR == 2 { printf "%.0f\n", seconds($1) + seconds($2); found = 1 }
END { if (!found) exit 1 }
