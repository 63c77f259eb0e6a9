# Minutes of CPU from the output of bash's times: the second line holds the user and
# system time of the children that the shell waited for.
NR == 2 {
  total = 0
  for (field = 1; field <= 2; field++) {
    split($field, part, /[ms]/)
    total += part[1] * 60 + part[2]
  }
  printf "%.1f\n", total / 60
}
