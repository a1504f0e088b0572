# More points asked for than given returns all of them sorted
key = "delay_ps"
count = 10
expected = ["p150", "p200", "p350"]

[[point]]
name = "p350"
delay_ps = 350

[[point]]
name = "p150"
delay_ps = 150

[[point]]
name = "p200"
delay_ps = 200
