* an earlier deck of signoff's run
