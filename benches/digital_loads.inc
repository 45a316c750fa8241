* hackle digital output pins: loads on the word, tag and flag pins, as on DATA and VALID
cword15 word15 0 20f
cword14 word14 0 20f
cword13 word13 0 20f
cword12 word12 0 20f
cword11 word11 0 20f
cword10 word10 0 20f
cword9 word9 0 20f
cword8 word8 0 20f
cword7 word7 0 20f
cword6 word6 0 20f
cword5 word5 0 20f
cword4 word4 0 20f
cword3 word3 0 20f
cword2 word2 0 20f
cword1 word1 0 20f
cword0 word0 0 20f
cword_valid word_valid 0 20f
cch1 ch1 0 20f
cch0 ch0 0 20f
covr ovr 0 20f
