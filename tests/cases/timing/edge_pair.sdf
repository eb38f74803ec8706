(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "edge_pair")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "edge_pair")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a compare/A (0.000000::0.000000))
    (INTERCONNECT compare/Y last/A (0.000000::0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xnor2_1")
  (INSTANCE compare)
  (DELAY
   (ABSOLUTE
    (COND (B == 1'b0)
     (IOPATH A Y (0.089000::0.095000) (0.075000::0.079000)))
    (IOPATH A Y (0.088000::0.096000) (0.093000::0.114000))
    (COND (B == 1'b1)
     (IOPATH A Y (0.085000::0.105000) (0.097000::0.105000)))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE last)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.030000::0.031000) (0.020000::0.021000))
   )
  )
 )
)
