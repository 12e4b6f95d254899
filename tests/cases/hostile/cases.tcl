# Hostile inputs to `dulab grade` (read by tests/65_hostile.test.tcl). Each case runs in its own
# folder build/hostile/<name>/, with build/hostile/<name>/in as dulab's working folder, so a path
# here is what a student or staff member would type there. Folders on the path are made by the test.
#   hcase NAME {key value ...}
#     lab     the LAB argument (default nand2_1)
#     path    the STUDENT.mag argument
#     make    what is put at path: ref (the lab's reference .mag), nokit (its tech line 'nokit'),
#             noport (label Y renamed Z), cut (no '<< end >>'), text (not a Magic file), empty,
#             binary (bytes that are not UTF-8), folder, fifo, kitlink (a link to the kit's own
#             cell), outlink (a link to a reference copy in the case folder, outside the student's),
#             badsub (a use line naming a cell with shell characters), none (nothing)
#     opts    dulab's options after the path, a Tcl list; @OUT is the case's output folder (../out)
#     pre     what is in @OUT before the run: report (a finished grade), file (OUT is a file),
#             stuff (a folder holding another file); default nothing
#     expect  {grade N}: total N/100; {error FILE REGEXP}: one line `dulab: FILE: ...` on stderr
#             matching REGEXP, exit 2. FILE @PATH is the path as given, @OUT the output folder.
# The names that would run a command (rm of build/hostile/canary, touch of a file in the checkout)
# do so only where a shell or make sees them unquoted; the test checks nothing of that happened.
# Graded cases cost one grade each (about 13 core-s): four, one per kind of name a shell mangles.

hcase space_graded {path {my folder/nand2_1.mag} make ref opts {-o @OUT} expect {grade 100}}
hcase dollar_graded {path {$(cd build;cd hostile;rm -f canary)$HOME/nand2_1.mag} make ref opts {-o @OUT} expect {grade 100}}
hcase semicolon_backquote_graded {path {a;cd build;cd hostile;rm -f canary;`touch pwned_bq`/nand2_1.mag} make ref opts {-o @OUT} expect {grade 100}}
hcase nonascii_graded {path {élève_学生_Ω/nand2_1.mag} make ref opts {-o @OUT} expect {grade 100}}

hcase quotes_nokit {path {it's "q"/nand2_1.mag} make nokit opts {-o @OUT} expect {error @PATH {drawn in tech 'nokit'}}}
hcase hash_text {path {#x #y/nand2_1.mag} make text opts {-o @OUT} expect {error @PATH {not a Magic layout}}}
hcase leading_dash_cut {path {-rf/nand2_1.mag} make cut opts {-o @OUT} expect {error @PATH {cut short}}}
hcase leading_dash_file {path {-o} make ref opts {-o @OUT} expect {error @PATH {must be named nand2_1}}}
hcase folder_as_mag {path {d/nand2_1.mag} make folder opts {-o @OUT} expect {error @PATH {is a folder}}}
hcase kit_symlink {path {s/nand2_1.mag} make kitlink opts {-o @OUT} expect {error @PATH {is a link to .*sky130_fd_sc_hd__nand2_1.mag, outside its folder}}}
hcase outside_symlink {path {s/nand2_1.mag} make outlink opts {-o @OUT} expect {error @PATH {outside its folder}}}
hcase missing_dollar {path {$(touch pwned_missing)/nand2_1.mag} make none opts {-o @OUT} expect {error @PATH {no such file}}}
hcase wrong_name {path {x;y/nand3_1.mag} make ref opts {-o @OUT} expect {error @PATH {must be named nand2_1}}}
hcase newline_name {path "a\nb/nand2_1.mag" make nokit opts {-o @OUT} expect {error @PATH {drawn in tech 'nokit'}}}
hcase no_port {path {a b/nand2_1.mag} make noport opts {-o @OUT} expect {error @PATH {no port labelled Y}}}
hcase empty_file {path {e/nand2_1.mag} make empty opts {-o @OUT} expect {error @PATH {not a Magic layout}}}
hcase binary_file {path {b/nand2_1.mag} make binary opts {-o @OUT} expect {error @PATH {not a Magic layout}}}
hcase fifo {path {f/nand2_1.mag} make fifo opts {-o @OUT} expect {error @PATH {not a regular file}}}
hcase hostile_subcell {path {u/nand2_1.mag} make badsub opts {-o @OUT} expect {error @PATH {uses a subcell named}}}
hcase unknown_lab {lab {nand2_1;touch pwned_lab} path {ok/nand2_1.mag} make ref opts {-o @OUT} expect {error {nand2_1;touch pwned_lab} {unknown lab}}}
hcase j_zero {path {ok/nand2_1.mag} make ref opts {-o @OUT -j 0} expect {error -j {not a positive whole number}}}
hcase j_shell {path {ok/nand2_1.mag} make ref opts {-o @OUT -j {2;touch pwned_j}} expect {error -j {not a positive whole number}}}
hcase j_missing {path {ok/nand2_1.mag} make ref opts {-o @OUT -j} expect {error -j {needs a value}}}
hcase o_missing {path {ok/nand2_1.mag} make ref opts {-o} expect {error -o {needs a value}}}
hcase o_space {path {ok/nand2_1.mag} make ref opts {-o {@OUT/a b}} expect {error {@OUT/a b} {characters make cannot take}}}
hcase o_dollar {path {ok/nand2_1.mag} make ref opts {-o {@OUT/$(touch pwned_o)}} expect {error {@OUT/$(touch pwned_o)} {characters make cannot take}}}
hcase o_graded {path {ok/nand2_1.mag} make ref opts {-o @OUT} pre report expect {error @OUT {already holds a grade}}}
hcase o_not_empty {path {ok/nand2_1.mag} make ref opts {-o @OUT} pre stuff expect {error @OUT {is not empty}}}
hcase o_is_file {path {ok/nand2_1.mag} make ref opts {-o @OUT} pre file expect {error @OUT {is a file}}}
hcase unknown_option {path {ok/nand2_1.mag} make ref opts {{--evil=`touch pwned_opt`}} expect {error {--evil=`touch pwned_opt`} {unknown option}}}
