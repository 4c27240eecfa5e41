kind = "models"

[[corner]]
name = "tt
process = "tt"
