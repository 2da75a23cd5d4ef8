# Divider bench: `>` in a control expression is a redirection

The first decoding of the captured state printed every state as 0 although the outputs were at the right levels. In an ngspice `.control` block, `>` on a `let` line is taken as output redirection, not as a comparison, so `(level > half)` wrote files and left the expression at zero; only a stray "No such file or directory" in the log showed it.

The bench now compares with the control language's word operators (`gt`, `lt`, `ge`, `eq`), and quiets its inner measures on purpose with `> /dev/null` at the end of the line.
