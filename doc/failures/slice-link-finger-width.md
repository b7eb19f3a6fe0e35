# Link drawn 2 um wide after the 3 um redesign

With the link at 3/0.15 in two fingers, LVS reported xwdsw/XMlink as W=3 in the schematic and W=2 in the layout. The layout script split the `{W nf}` pair with `expr {$w / $nf}`, and Tcl divides two integers as integers, so each finger came out 1 um in place of 1.5 um. The earlier 6 um link divided evenly and hid it. The finger width is now taken as `double($w) / $nf`, and LVS matches.
