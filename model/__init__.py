# Receiver channel model
