[[fault]]
build = "make generate"
fails = "spec:startup"
