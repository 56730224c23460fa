* fixed weights as simulated
let value = @nweight1[g]
echo weight1 = $&value
let value = @nweight2[g]
echo weight2 = $&value
let value = @nweight3[g]
echo weight3 = $&value
let value = @nweight4[g]
echo weight4 = $&value
