# A comparison in a let statement wrote a file

In a .control block, `let x = a > b` is read as output redirection: the shell-like parser wrote a file named after the right-hand side and left x undefined, so a later print failed.

Fix: comparisons go into `if` statements, never into `let`.
