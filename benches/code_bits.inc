* ------------------------------------------------------------------------------
* code_bits.inc: trim inputs driven with the code held in vector code
* ------------------------------------------------------------------------------
* Included inside .control after the vector supply is set to the corner's VDD.
foreach bit 0 1 2 3 4
  let level = (floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1))) * supply
  alter vtrim$bit dc = $&level
end
